* wsd_inv_1 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_inv_1/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: A Y VDD VSS

* wsd_inv_1 at sizing default: 
.SUBCKT wsd_inv_1 A Y VDD VSS
MMN Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1
MMP Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1
.ENDS wsd_inv_1
