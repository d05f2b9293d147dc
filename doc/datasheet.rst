Coulna datasheet
================

Coulna is a 2.44 GHz variable-gain low-noise amplifier in IHP SG13G2 for a 1.08 to 1.32 V supply and -40 to 85 C. It drives the gates of a passive mixer's switch pair. At power-up it trims its first-stage current against the microcontroller's 10 µA reference and then releases the reference. Eight gain steps load the first-stage tank through a DC block, so the input match and every bias point stay where they are.

Every figure below is from the schematic netlists of the cells, with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. No cell is drawn yet, so no figure comes from an extracted layout. The figures of the real-number model are marked as such.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - rf_in
     - input
     - 50 ohm RF input, DC-blocked inside
   * - rf_out
     - output
     - tank 2, drives the gates of the mixer switch pair
   * - iref
     - input
     - 10 µA sourced by the microcontroller from before rst_n rises until it sees done; the pin is opened at done
   * - clk
     - input
     - 1 MHz, CMOS levels
   * - rst_n
     - input
     - low holds the search in reset, and its release starts calibration
   * - gain[2:0]
     - input
     - gain step, 0 is maximum and 7 minimum
   * - done
     - output
     - high once the trim is held and iref may be released
   * - cal_ok
     - output
     - high with done when the search ended inside the code range
   * - trim[5:0]
     - output
     - the held code, for readback

Operation
---------

The microcontroller powers the supply, starts clk, turns iref on and releases rst_n. coulna_ctrl waits two rising edges for the bias and the reference node to settle and sets the MSB trial on the third edge. The comparator fires on each falling edge, half a period after the trim changed. A bit is kept when cmp is high, which means the replica current is below the reference. The MSB is decided on the fifth edge and the last bit on the tenth, where done rises. At done the reference and replica switches open, the comparator clock stops and the code holds until the next reset. A search that ends at code 0 or 63 means a missing or wrong reference, so cal_ok stays low and the trim takes the typical code 22.

The trim sets B + code units of the bias_core current in three copies. The replica copy feeds R_rep, the first LNA copy feeds M1's diode at 200 times the replica per unit, with an extra half unit so that the search rounds to the nearest code, and the second copy feeds the stage-2 diode at 25 times the replica. During the search every unselected unit is steered into a dump node held near the output's voltage, so a code step does not kick pbias.

The gain step drives one of eight taps of the gain ladder onto the gate of the gain device, which shunts tank 1 through a cap_cmim DC block.

Performance
-----------

PERFORMANCE

Known residuals
---------------

RESIDUALS
