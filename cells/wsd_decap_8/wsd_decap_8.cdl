* wsd_decap_8 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_decap_8/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: VDD VSS

* wsd_decap_8 at sizing default: 
.SUBCKT wsd_decap_8 VDD VSS
MMN NB NA VSS VSS sg13_lv_nmos W=2.48u L=0.34u ng=4
MMP NA NB VDD VDD sg13_lv_pmos W=4.38u L=0.34u ng=4
.ENDS wsd_decap_8
