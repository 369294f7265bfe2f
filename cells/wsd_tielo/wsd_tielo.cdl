* wsd_tielo schematic, written by flow/cell/write_cdl.tcl from cells/wsd_tielo/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: LO VDD VSS

* wsd_tielo at sizing default: 
.SUBCKT wsd_tielo LO VDD VSS
MMN LO G VSS VSS sg13_lv_nmos W=0.77u L=0.13u ng=1
MMP G G VDD VDD sg13_lv_pmos W=0.42u L=0.13u ng=1
.ENDS wsd_tielo
