# wsd_scl_div2: the SCL bench's stimulus (flow/sim/scl_bench.tcl and the
# cross-check, flow/sim/crosscheck_scl.tcl), in the terms of the cell's
# ports (cells/wsd_scl_div2/cell.tcl). Levels: 1 is the true pin high.

# Timed sequence of the sample-by-sample comparison with the Verilog model
# and of the clock-to-output delay: 16 clock periods, linear CML edges,
# sample lead. The clock starts low, so the output latch holds the state
# the bench starts from.
sequence -period 1e-9 -edge 20e-12 -lead 50e-12 -clock_start 0 -periods 16

# Static states of the swing and supply figures: the clock held low (the
# output latch holds), each output state in turn.
dc_state high {CK 0} {Q 1}
dc_state low  {CK 0} {Q 0}

# Single clock events of the cross-check's delay bench: start in a static
# state, one rising clock edge toggles the output.
event rise low  {}
event fall high {}

# Maximum toggle rate (§4): the cell itself. Nets ck/ckn carry the sine
# clock; q/qn are the measured outputs with the rated load.
rate_instance dut {CK ck CKN ckn Q q QN qn}

# Input sensitivity (§4: dividers): the least sine amplitude per
# side at which the rate circuit divides correctly, at these clock
# frequencies (GHz) up to each corner's maximum toggle rate and at that
# rate, found by bisection in (0, 0.20 V] in this count of steps.
sensitivity -frequencies_GHz {0.5 1 2 3 4 5 6 7 8 10 12 14 16 18 20} -steps 6
