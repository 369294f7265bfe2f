* wsd_and2_1 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_and2_1/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: A B X VDD VSS

* wsd_and2_1 at sizing default: 
.SUBCKT wsd_and2_1 A B X VDD VSS
MMNA N1 A NS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1
MMNB NS B VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1
MMPA N1 A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1
MMPB N1 B VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1
MMNX X N1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1
MMPX X N1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1
.ENDS wsd_and2_1
