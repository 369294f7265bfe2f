* wsd_scl_latch: source-coupled-logic D-latch (whetstone-div specification, §4).
* Written directly from the circuit, not generated and not derived from the
* layout; LVS compares the layout with the schematic that
* flow/cell/write_cdl.tcl writes from cells/wsd_scl_latch/cell.tcl, and
* tests/describe.test checks that it equals this file at the default sizing.
* CDL form as the kit's KLayout LVS reads it
* (M- and R-prefixed devices, W per device summed over its fingers).
*
* Ports, in the fixed order that every view uses:
*   D DN     data input, differential (CML levels)
*   CK CKN   clock, differential: transparent while CK > CKN, holds otherwise
*   Q QN     output, differential: Q follows D while transparent
*   VBIAS    tail bias voltage (own Metal3 track, never on a rail)
*   VDD VSS  supply rails; VSS is also the substrate
*
* Default sizing: tail current I_B about 300 uA from VBIAS, loads
* R_L = rppd 0.5 x 2.3 um (about 1.32 kOhm typ), so I_B*R_L = 0.40 V.
.SUBCKT wsd_scl_latch D DN CK CKN Q QN VBIAS VDD VSS
* loads: VDD to each output
RRL1 VDD QN VSS rppd w=0.5u l=2.3u b=0
RRL2 VDD Q VSS rppd w=0.5u l=2.3u b=0
* tracking pair: D high pulls QN low
MMD1 QN D NTRK VSS sg13_lv_nmos W=4u L=0.13u ng=2
MMD2 Q DN NTRK VSS sg13_lv_nmos W=4u L=0.13u ng=2
* regenerative (hold) pair, cross-coupled
MML1 QN Q NLAT VSS sg13_lv_nmos W=6u L=0.13u ng=1
MML2 Q QN NLAT VSS sg13_lv_nmos W=6u L=0.13u ng=1
* clock pair: CK steers the tail to the tracking pair, CKN to the hold pair
MMC1 NTRK CK NTAIL VSS sg13_lv_nmos W=6u L=0.13u ng=2
MMC2 NLAT CKN NTAIL VSS sg13_lv_nmos W=6u L=0.13u ng=2
* tail current source
MMT NTAIL VBIAS VSS VSS sg13_lv_nmos W=16u L=0.5u ng=2
.ENDS wsd_scl_latch
