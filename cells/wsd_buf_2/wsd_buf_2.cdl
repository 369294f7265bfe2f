* wsd_buf_2 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_buf_2/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: A X VDD VSS

* wsd_buf_2 at sizing default: 
.SUBCKT wsd_buf_2 A X VDD VSS
MMN0 AN A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1
MMP0 AN A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1
MMN1 X AN VSS VSS sg13_lv_nmos W=1.48u L=0.13u ng=2
MMP1 X AN VDD VDD sg13_lv_pmos W=2.24u L=0.13u ng=2
.ENDS wsd_buf_2
