* wsd_scl_div2 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_scl_div2/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: CK CKN Q QN VBIAS VDD VSS

* wsd_scl_latch at sizing default: pair_w=10.0 latch_w=15.0 clk_w=25.0 tail_w=60.0 tail_l=0.5 rl_w=0.5 rl_l=0.74 ib=750.0
.SUBCKT wsd_scl_latch D DN CK CKN Q QN VBIAS VDD VSS
RRL1 VDD QN VSS rppd w=0.5u l=0.74u b=0
RRL2 VDD Q VSS rppd w=0.5u l=0.74u b=0
MMD1 QN D NTRK VSS sg13_lv_nmos W=10u L=0.13u ng=2
MMD2 Q DN NTRK VSS sg13_lv_nmos W=10u L=0.13u ng=2
MML1 QN Q NLAT VSS sg13_lv_nmos W=15u L=0.13u ng=2
MML2 Q QN NLAT VSS sg13_lv_nmos W=15u L=0.13u ng=2
MMC1 NTRK CK NTAIL VSS sg13_lv_nmos W=25u L=0.13u ng=4
MMC2 NLAT CKN NTAIL VSS sg13_lv_nmos W=25u L=0.13u ng=4
MMT NTAIL VBIAS VSS VSS sg13_lv_nmos W=60u L=0.5u ng=4
.ENDS wsd_scl_latch

* wsd_scl_div2 at sizing default: pair_w=10.0 latch_w=15.0 clk_w=25.0 tail_w=60.0 tail_l=0.5 rl_w=0.5 rl_l=0.74 ib=750.0
.SUBCKT wsd_scl_div2 CK CKN Q QN VBIAS VDD VSS
XMASTER QN Q CKN CK MQ MQN VBIAS VDD VSS wsd_scl_latch
XSLAVE MQ MQN CK CKN Q QN VBIAS VDD VSS wsd_scl_latch
.ENDS wsd_scl_div2
