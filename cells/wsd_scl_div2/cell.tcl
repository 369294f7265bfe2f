# wsd_scl_div2: source-coupled-logic divide-by-2, master/slave latches with
# inverted feedback (whetstone-div specification, §4). The one place that
# states this cell's kind, ports, behaviour, parameters, rated load, bias
# and devices (read by flow/cell/describe.tcl).

kind scl
behaviour {
    Q toggles at every rising differential clock edge (CK rising above CKN):
    the output is a square wave at half the clock frequency. The master
    latch is transparent while CK < CKN and follows the slave's inverted
    output; the slave is transparent while CK > CKN and follows the master.
    Differential CML levels on every signal pin.
}

# Ports in the fixed order of every view: name, direction, use.
port CK    input  signal
port CKN   input  signal
port Q     output signal
port QN    output signal
port VBIAS input  analog
port VDD   inout  power
port VSS   inout  ground
pair CK CKN clock
pair Q  QN  output

# Both latches are wsd_scl_latch at the same sizing: its parameters, with
# its defaults and ranges, three of them narrowed to what the divider's own
# routing draws and passes DRC and both LVS decks at (each end drawn by
# `make drc lvs CELL=wsd_scl_div2 CELL_PARAMS='<key> <value>'`, 2026-12-18;
# whetstone-div specification, §4, version 3: every stated range drawable).
params_of wsd_scl_latch
param_range pair_w 2.8 24.0 "below 2.8 um (2.7 tried) the Metal4 route finds no place where a via reaches the latch's Q"
param_range clk_w 1.3 32.0 "at 1.2 um the Metal2 column of CKN from a clock pad hits the latch"
param_range rl_w 0.5 1.97 "from 1.98 um the EXTBLOCK over the two latches' facing loads is closer than EXTB.b"

# Load on each of Q and QN that the benches drive (§4 "rated load").
rated_load 10e-15

# Each latch's tail carries I_B; the bias replica copies the current path
# of one of them (tracking, clock and tail device).
bias VBIAS -replica {XSLAVE/MMD2 XSLAVE/MMC1 XSLAVE/MMT}

# Master: transparent while CKN > CK (its CK pin on CKN), D from the
# slave's QN (the inverted feedback). Slave: transparent while CK > CKN.
instance XMASTER wsd_scl_latch {D QN DN Q CK CKN CKN CK Q MQ QN MQN VBIAS VBIAS VDD VDD VSS VSS}
instance XSLAVE  wsd_scl_latch {D MQ DN MQN CK CK CKN CKN Q Q QN QN VBIAS VBIAS VDD VDD VSS VSS}
