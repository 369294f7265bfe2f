# wsd_tspc_div2: true-single-phase-clock divide-by-2 (whetstone-div
# specification, §3). The devices below are the cell's schematic, written
# from the circuit; the CDL is written from them (flow/cell/write_cdl.tcl), never
# from the layout.
#
# CLK is buffered by two inverters (CLK -> CKB -> CK): clocked straight
# from a 2.5 ns input edge (the Liberty tables reach it) the unbuffered
# flip-flop did not divide in simulation at typ and fast, since both clocked
# stacks conduct during a slow edge; the buffer's edges are sharp.
# Stages (Yuan-Svensson TSPC):
#   1  p-latch: VDD -D- P1 -CK- X, X -D- VSS (X = not D while CK is low).
#      CK at the X end keeps P1 off X while CK is high; with CK at the VDD
#      end the cell did not divide at 10 MHz with 2.5 ns edges (simulation)
#   2  dynamic stage: Y precharged high while CK is low, pulled low through
#      X and CK while CK is high
#   3  VDD -Y- D, D -Y- N2 -CK- VSS: D = not Y while CK is high, held
#      while CK is low
# D, the stage-3 output, is the flip-flop's inverted output fed straight
# back as its data input, so the cell toggles; the output inverter
# (D -> Q) keeps the load off the dynamic node.

kind row_logic
behaviour {
    Divide-by-2: a true-single-phase-clock flip-flop (Yuan-Svensson, three
    stages) whose inverted output D is fed back as its data input, behind a
    two-inverter clock buffer and driving Q through an inverter. Q toggles on
    every rising CLK edge.
}

port CLK input  signal
port Q   output signal
port VDD inout  power
port VSS inout  ground

# Load on the output that the benches drive: the §10 output load.
rated_load 5e-15

# clock buffer
device MBP1 sg13_lv_pmos {CKB CLK VDD VDD} {W 1.04 L 0.13 ng 1}
device MBN1 sg13_lv_nmos {CKB CLK VSS VSS} {W 0.6  L 0.13 ng 1}
device MBP2 sg13_lv_pmos {CK CKB VDD VDD}  {W 1.04 L 0.13 ng 1}
device MBN2 sg13_lv_nmos {CK CKB VSS VSS}  {W 0.45 L 0.13 ng 1}
# stage 1
device MP1  sg13_lv_pmos {P1 D VDD VDD}    {W 1.04 L 0.13 ng 1}
device MP2  sg13_lv_pmos {X CK P1 VDD}     {W 1.04 L 0.13 ng 1}
device MN1  sg13_lv_nmos {X D VSS VSS}     {W 0.6  L 0.13 ng 1}
# stage 2
device MP3  sg13_lv_pmos {Y CK VDD VDD}    {W 1.04 L 0.13 ng 1}
device MN2  sg13_lv_nmos {Y X N1 VSS}      {W 0.6  L 0.13 ng 1}
device MN3  sg13_lv_nmos {N1 CK VSS VSS}   {W 0.6  L 0.13 ng 1}
# stage 3
device MP4  sg13_lv_pmos {D Y VDD VDD}     {W 1.04 L 0.13 ng 1}
device MN5  sg13_lv_nmos {D Y N2 VSS}      {W 0.6  L 0.13 ng 1}
device MN4  sg13_lv_nmos {N2 CK VSS VSS}   {W 0.6  L 0.13 ng 1}
# output inverter
device MP5  sg13_lv_pmos {Q D VDD VDD}     {W 1.04 L 0.13 ng 1}
device MN6  sg13_lv_nmos {Q D VSS VSS}     {W 0.6  L 0.13 ng 1}

# The kit's cell of the same function and drive (§3, the comparison).
kit_cell sg13g2_dfrbp_1 "wired as a toggle (QN to D), §3"
