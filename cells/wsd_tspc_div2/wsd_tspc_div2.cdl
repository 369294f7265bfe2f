* wsd_tspc_div2 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_tspc_div2/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: CLK Q VDD VSS

* wsd_tspc_div2 at sizing default: 
.SUBCKT wsd_tspc_div2 CLK Q VDD VSS
MBP1 CKB CLK VDD VDD sg13_lv_pmos W=1.04u L=0.13u ng=1
MBN1 CKB CLK VSS VSS sg13_lv_nmos W=0.6u L=0.13u ng=1
MBP2 CK CKB VDD VDD sg13_lv_pmos W=1.04u L=0.13u ng=1
MBN2 CK CKB VSS VSS sg13_lv_nmos W=0.45u L=0.13u ng=1
MP1 P1 D VDD VDD sg13_lv_pmos W=1.04u L=0.13u ng=1
MP2 X CK P1 VDD sg13_lv_pmos W=1.04u L=0.13u ng=1
MN1 X D VSS VSS sg13_lv_nmos W=0.6u L=0.13u ng=1
MP3 Y CK VDD VDD sg13_lv_pmos W=1.04u L=0.13u ng=1
MN2 Y X N1 VSS sg13_lv_nmos W=0.6u L=0.13u ng=1
MN3 N1 CK VSS VSS sg13_lv_nmos W=0.6u L=0.13u ng=1
MP4 D Y VDD VDD sg13_lv_pmos W=1.04u L=0.13u ng=1
MN5 D Y N2 VSS sg13_lv_nmos W=0.6u L=0.13u ng=1
MN4 N2 CK VSS VSS sg13_lv_nmos W=0.6u L=0.13u ng=1
MP5 Q D VDD VDD sg13_lv_pmos W=1.04u L=0.13u ng=1
MN6 Q D VSS VSS sg13_lv_nmos W=0.6u L=0.13u ng=1
.ENDS wsd_tspc_div2
