# repair_timing stops at 20 % more cells by default, far short of the hold repair here.
# Every register loop needs about 0.9 ns of delay cells against the 1.0 ns uncertainty
# at the fast corner, about five cells per flip-flop, so the budget is raised to the
# largest the command takes.
rename repair_timing stock_repair_timing

proc repair_timing { args } {
  stock_repair_timing {*}$args -max_buffer_percent 100
}
