* wsd_scl_div2: source-coupled-logic divide-by-2 (whetstone-div
* specification, §4). Written directly from the circuit, not generated and
* not derived from the layout; LVS compares the layout with the schematic that
* flow/cell/write_cdl.tcl writes from cells/wsd_scl_div2/cell.tcl, and
* tests/describe.test checks that it equals this file at the default sizing.
* CDL form as the kit's KLayout LVS reads it (M- and R-prefixed devices, W
* per device summed over its fingers).
*
* Ports, in the fixed order that every view uses:
*   CK CKN   clock, differential: Q toggles at every rising edge of CK - CKN
*   Q QN     output, differential, at half the clock frequency
*   VBIAS    tail bias voltage of both latches (own Metal3 track)
*   VDD VSS  supply rails; VSS is also the substrate

* The latch (cells/wsd_scl_latch/wsd_scl_latch.cdl), default sizing.
.SUBCKT wsd_scl_latch D DN CK CKN Q QN VBIAS VDD VSS
RRL1 VDD QN VSS rppd w=0.5u l=2.3u b=0
RRL2 VDD Q VSS rppd w=0.5u l=2.3u b=0
MMD1 QN D NTRK VSS sg13_lv_nmos W=4u L=0.13u ng=2
MMD2 Q DN NTRK VSS sg13_lv_nmos W=4u L=0.13u ng=2
MML1 QN Q NLAT VSS sg13_lv_nmos W=6u L=0.13u ng=1
MML2 Q QN NLAT VSS sg13_lv_nmos W=6u L=0.13u ng=1
MMC1 NTRK CK NTAIL VSS sg13_lv_nmos W=6u L=0.13u ng=2
MMC2 NLAT CKN NTAIL VSS sg13_lv_nmos W=6u L=0.13u ng=2
MMT NTAIL VBIAS VSS VSS sg13_lv_nmos W=16u L=0.5u ng=2
.ENDS wsd_scl_latch

.SUBCKT wsd_scl_div2 CK CKN Q QN VBIAS VDD VSS
* master: transparent while CKN > CK, D from the slave's inverted output
XMASTER QN Q CKN CK MQ MQN VBIAS VDD VSS wsd_scl_latch
* slave: transparent while CK > CKN, D from the master
XSLAVE MQ MQN CK CKN Q QN VBIAS VDD VSS wsd_scl_latch
.ENDS wsd_scl_div2
