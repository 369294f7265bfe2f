* wsd_inv_4 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_inv_4/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: A Y VDD VSS

* wsd_inv_4 at sizing default: 
.SUBCKT wsd_inv_4 A Y VDD VSS
MMN Y A VSS VSS sg13_lv_nmos W=2.96u L=0.13u ng=4
MMP Y A VDD VDD sg13_lv_pmos W=4.48u L=0.13u ng=4
.ENDS wsd_inv_4
