# wsd_scl_latch: the SCL bench's stimulus (flow/sim/scl_bench.tcl and the
# cross-check, flow/sim/crosscheck_scl.tcl), in the terms of the cell's
# ports (cells/wsd_scl_latch/cell.tcl). Levels: 1 is the true pin high.

# Timed sequence of the sample-by-sample comparison with the Verilog model
# and of the clock-to-output delay: clock period, linear CML edges, sample
# lead. The clock starts high (transparent), so every odd half period is a
# hold phase, and D changes in the middle of every half period.
sequence -period 1e-9 -edge 20e-12 -lead 50e-12 -clock_start 1
# D holds bit k from the middle of half period k-1 to the middle of half
# period k: a PRBS5 (x^5+x^3+1) run of 33 bits, 16 clock periods.
data D {1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0}

# Static states of the swing and supply figures: held inputs, and the
# output they give (transparent, Q follows D).
dc_state high {CK 1 D 1} {Q 1}
dc_state low  {CK 1 D 0} {Q 0}

# Single clock events of the cross-check's delay bench: start in a static
# state, the clock falls (hold), the inputs change, one rising clock edge.
event rise low  {D 1}
event fall high {D 0}

# Maximum toggle rate (whetstone-div specification, §4): two
# copies wired as a divide-by-2, each latch's data input driven by the
# other. Nets ck/ckn carry the sine clock; q/qn are the measured outputs
# with the rated load; VBIAS, VDD and VSS connect by their use.
rate_instance master {D qn DN q CK ckn CKN ck Q mq QN mqn}
rate_instance slave  {D mq DN mqn CK ck CKN ckn Q q QN qn}
