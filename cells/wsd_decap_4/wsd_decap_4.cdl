* wsd_decap_4 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_decap_4/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: VDD VSS

* wsd_decap_4 at sizing default: 
.SUBCKT wsd_decap_4 VDD VSS
MMN NB NA VSS VSS sg13_lv_nmos W=1.24u L=0.345u ng=2
MMP NA NB VDD VDD sg13_lv_pmos W=2.19u L=0.345u ng=2
.ENDS wsd_decap_4
