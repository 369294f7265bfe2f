* wsd_tiehi schematic, written by flow/cell/write_cdl.tcl from cells/wsd_tiehi/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: HI VDD VSS

* wsd_tiehi at sizing default: 
.SUBCKT wsd_tiehi HI VDD VSS
MMN G G VSS VSS sg13_lv_nmos W=0.42u L=0.13u ng=1
MMP HI G VDD VDD sg13_lv_pmos W=1.245u L=0.13u ng=1
.ENDS wsd_tiehi
