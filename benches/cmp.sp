comparator: decisions at 1 mv and 20 mv, hold through reset, offset, delay and idle current

.include $ROOT/benches/parts.spice

xsupply vdd 0 bench_supply level={vdd}
vsense vdd vdd_cmp 0

* clock at 1 mhz with 2 ns edges, high (reset) for the first half of each period
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 1k

* enabled until 46.1 us, then idle
ven en_source 0 pwl(0 {vdd} 46.1u {vdd} 46.102u 0)
ren en_source en 1k

* r_ref and r_rep as thevenin sources of 30 kohm, with estimated node filter caps
* on each rising edge up to 12 us the difference steps through +1 -1 +20 -20 mv
* at 0.30, 0.25 and 0.35 v, then climbs from -4 mv to +4 mv in 0.25 mv steps
vinp inp_source 0 pwl(0 0.290000 1u 0.290000 1.01u 0.300500 2u 0.300500 2.01u 0.299500 3u 0.299500 3.01u 0.310000
+ 4u 0.310000 4.01u 0.290000 5u 0.290000 5.01u 0.250500 6u 0.250500 6.01u 0.249500
+ 7u 0.249500 7.01u 0.260000 8u 0.260000 8.01u 0.240000 9u 0.240000 9.01u 0.350500
+ 10u 0.350500 10.01u 0.349500 11u 0.349500 11.01u 0.360000 12u 0.360000 12.01u 0.340000
+ 13u 0.340000 13.01u 0.298000 14u 0.298000 14.01u 0.298125 15u 0.298125 15.01u 0.298250
+ 16u 0.298250 16.01u 0.298375 17u 0.298375 17.01u 0.298500 18u 0.298500 18.01u 0.298625
+ 19u 0.298625 19.01u 0.298750 20u 0.298750 20.01u 0.298875 21u 0.298875 21.01u 0.299000
+ 22u 0.299000 22.01u 0.299125 23u 0.299125 23.01u 0.299250 24u 0.299250 24.01u 0.299375
+ 25u 0.299375 25.01u 0.299500 26u 0.299500 26.01u 0.299625 27u 0.299625 27.01u 0.299750
+ 28u 0.299750 28.01u 0.299875 29u 0.299875 29.01u 0.300000 30u 0.300000 30.01u 0.300125
+ 31u 0.300125 31.01u 0.300250 32u 0.300250 32.01u 0.300375 33u 0.300375 33.01u 0.300500
+ 34u 0.300500 34.01u 0.300625 35u 0.300625 35.01u 0.300750 36u 0.300750 36.01u 0.300875
+ 37u 0.300875 37.01u 0.301000 38u 0.301000 38.01u 0.301125 39u 0.301125 39.01u 0.301250
+ 40u 0.301250 40.01u 0.301375 41u 0.301375 41.01u 0.301500 42u 0.301500 42.01u 0.301625
+ 43u 0.301625 43.01u 0.301750 44u 0.301750 44.01u 0.301875 45u 0.301875 45.01u 0.302000)
vinn inn_source 0 pwl(0 0.310000 1u 0.310000 1.01u 0.299500 2u 0.299500 2.01u 0.300500 3u 0.300500 3.01u 0.290000
+ 4u 0.290000 4.01u 0.310000 5u 0.310000 5.01u 0.249500 6u 0.249500 6.01u 0.250500
+ 7u 0.250500 7.01u 0.240000 8u 0.240000 8.01u 0.260000 9u 0.260000 9.01u 0.349500
+ 10u 0.349500 10.01u 0.350500 11u 0.350500 11.01u 0.340000 12u 0.340000 12.01u 0.360000
+ 13u 0.360000 13.01u 0.302000 14u 0.302000 14.01u 0.301875 15u 0.301875 15.01u 0.301750
+ 16u 0.301750 16.01u 0.301625 17u 0.301625 17.01u 0.301500 18u 0.301500 18.01u 0.301375
+ 19u 0.301375 19.01u 0.301250 20u 0.301250 20.01u 0.301125 21u 0.301125 21.01u 0.301000
+ 22u 0.301000 22.01u 0.300875 23u 0.300875 23.01u 0.300750 24u 0.300750 24.01u 0.300625
+ 25u 0.300625 25.01u 0.300500 26u 0.300500 26.01u 0.300375 27u 0.300375 27.01u 0.300250
+ 28u 0.300250 28.01u 0.300125 29u 0.300125 29.01u 0.300000 30u 0.300000 30.01u 0.299875
+ 31u 0.299875 31.01u 0.299750 32u 0.299750 32.01u 0.299625 33u 0.299625 33.01u 0.299500
+ 34u 0.299500 34.01u 0.299375 35u 0.299375 35.01u 0.299250 36u 0.299250 36.01u 0.299125
+ 37u 0.299125 37.01u 0.299000 38u 0.299000 38.01u 0.298875 39u 0.298875 39.01u 0.298750
+ 40u 0.298750 40.01u 0.298625 41u 0.298625 41.01u 0.298500 42u 0.298500 42.01u 0.298375
+ 43u 0.298375 43.01u 0.298250 44u 0.298250 44.01u 0.298125 45u 0.298125 45.01u 0.298000)
rinp inp_source inp 30k
rinn inn_source inn 30k
cinp inp 0 1p
cinn inn 0 1p

xdut vdd_cmp 0 clk en inp inn out comparator

* next stage, the input inverter of a kit buffer
xload_n load out 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xload_p load out vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 51u 0 5n

meas tran supply avg v(vdd) from=0.2u to=0.4u
let half = supply / 2
let settled_high = 0.9 * supply
let settled_low = 0.1 * supply

* decision k is made on falling edge k + 1 and should toggle out
let errors = 0
let hold_errors = 0
let worst_delay = 0
let expected = 1
let previous = 1
let k = 1
while k le 12
  let expected = 1 - expected
  let edge = k + 1
  meas tran fall_time when v(clk)=$&half fall=$&edge
  meas tran rise_time when v(clk)=$&half rise=1 td=$&fall_time
  let sample_time = rise_time - 20n
  meas tran decided find v(out) at=$&sample_time
  let decision = decided gt half
  let errors = errors + abs(decision - expected)

  * only a decision that toggles out has an edge to time
  if decision ne previous
    if decision gt 0.5
      meas tran settle_time when v(out)=$&settled_high rise=1 td=$&fall_time
    else
      meas tran settle_time when v(out)=$&settled_low fall=1 td=$&fall_time
    end
    let delay = settle_time - fall_time
    let worst_delay = (delay gt worst_delay) * delay + (delay le worst_delay) * worst_delay
  end

  let early_time = rise_time + 20n
  let late_time = rise_time + 490n
  meas tran early find v(out) at=$&early_time
  meas tran late find v(out) at=$&late_time
  let hold_errors = hold_errors + abs((early gt half) - decision) + abs((late gt half) - decision)
  let previous = decision
  let k = k + 1
end

* staircase: out stays high while the difference is below the trip point
let highs = 0
let step = 0
while step le 32
  let edge = step + 14
  meas tran fall_time when v(clk)=$&half fall=$&edge
  let sample_time = fall_time + 480n
  meas tran decided find v(out) at=$&sample_time
  let decision = decided gt half
  let highs = highs + decision
  let step = step + 1
end
let offset_mv = -4 + 0.25 * (highs - 0.5)

* the last decision must also hold while en is low
meas tran idle_out find v(out) at=50.9u
let hold_errors = hold_errors + abs((idle_out gt half) - decision)

meas tran idle_current avg i(vsense) from=47u to=51u
let static_ua = idle_current * 1e6
let delay_ns = worst_delay * 1e9
echo "cmp_errors = $&errors"
echo "cmp_hold_errors = $&hold_errors"
echo "cmp_delay_ns = $&delay_ns"
echo "cmp_offset_mv = $&offset_mv"
echo "cmp_static_ua = $&static_ua"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
