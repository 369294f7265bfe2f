# wsd_scl_latch: source-coupled-logic D-latch (whetstone-div specification,
# §4). The one place that states this cell's kind, ports, behaviour,
# parameters, rated load, bias and devices (read by flow/cell/describe.tcl).

kind scl
behaviour {
    Transparent while CK > CKN: Q follows D (Q > QN when D > DN).
    Holds while CK < CKN: the cross-coupled pair keeps Q and QN.
    Differential CML levels on every signal pin.
}

# Ports in the fixed order of every view: name, direction, use.
port D     input  signal
port DN    input  signal
port CK    input  signal
port CKN   input  signal
port Q     output signal
port QN    output signal
port VBIAS input  analog
port VDD   inout  power
port VSS   inout  ground
pair D  DN  data
pair CK CKN clock
pair Q  QN  output

# Generator parameters: name, default, min, max, step, unit, meaning. W is
# per device, summed over its fingers (tracking pair 2, hold pair 2, clock
# pair 4, tail 4: fixed by the floorplan); each finger is drawn on the
# kit's 0.005 um grid, so a four-finger W steps by 0.02 um and a two-finger
# one by 0.01 (flow/cell/describe.tcl refuses a step that leaves the grid). The ranges are what the
# generator draws: every end passes DRC and both LVS decks
# (lib/range_ends.md, bash flow/sweep/range_ends.sh; whetstone-div
# specification, §4, version 3).
param pair_w  10.0  1.0  24.0 0.01 um "tracking pair D/DN width"
param latch_w 15.0  1.0  24.0 0.01 um "hold (cross-coupled) pair width"
param clk_w   25.0  1.2  32.0 0.02 um "clock pair CK/CKN width (4 fingers each, each at least one contact with its Activ enclosure, Cnt.a + 2 x Cnt.c = 0.30 um)"
param tail_w  60.0 2.0  120.0 0.02 um "tail device width"
param tail_l  0.5  0.13 2.0  0.01 um "tail device length"
param rl_w    0.5  0.5  2.0  0.01 um "load resistor (rppd) width, Rppd.a minimum 0.5"
param rl_l    0.74  0.5  10.0 0.01 um "load resistor (rppd) body length"
param ib      750  50   2000 1    uA "tail current I_B the bias feeds (the layout does not depend on it)"

# Load on each of Q and QN that the benches drive (§4 "rated load").
rated_load 10e-15

# VBIAS is set by I_B through a replica of the path Q -> tracking device ->
# clock device -> tail, so the replica tail sees the real tail's drain
# voltage (a diode-connected tail alone sits at its gate voltage).
# R_L = rppd 0.5 x 0.74 um, about 0.53 kOhm at typ, so I_B*R_L = 0.40 V at
# I_B = 750 uA (the sizing chosen by the sweep, cells/wsd_scl_latch/sweep.md).
bias VBIAS -current {$ib} -replica {MMD2 MMC1 MMT}

# Devices (CDL names; W and L in um).
device RRL1 rppd         {VDD QN VSS}            {w $rl_w l $rl_l b 0}
device RRL2 rppd         {VDD Q VSS}             {w $rl_w l $rl_l b 0}
device MMD1 sg13_lv_nmos {QN D NTRK VSS}         {W $pair_w L 0.13 ng 2}
device MMD2 sg13_lv_nmos {Q DN NTRK VSS}         {W $pair_w L 0.13 ng 2}
device MML1 sg13_lv_nmos {QN Q NLAT VSS}         {W $latch_w L 0.13 ng 2}
device MML2 sg13_lv_nmos {Q QN NLAT VSS}         {W $latch_w L 0.13 ng 2}
device MMC1 sg13_lv_nmos {NTRK CK NTAIL VSS}     {W $clk_w L 0.13 ng 4}
device MMC2 sg13_lv_nmos {NLAT CKN NTAIL VSS}    {W $clk_w L 0.13 ng 4}
device MMT  sg13_lv_nmos {NTAIL VBIAS VSS VSS}   {W $tail_w L $tail_l ng 4}
