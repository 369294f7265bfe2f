* wsd_inv_2 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_inv_2/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: A Y VDD VSS

* wsd_inv_2 at sizing default: 
.SUBCKT wsd_inv_2 A Y VDD VSS
MMN Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u ng=2
MMP Y A VDD VDD sg13_lv_pmos W=2.24u L=0.13u ng=2
.ENDS wsd_inv_2
