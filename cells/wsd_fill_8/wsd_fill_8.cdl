* wsd_fill_8 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_fill_8/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: VDD VSS

* wsd_fill_8 at sizing default: 
.SUBCKT wsd_fill_8 VDD VSS
.ENDS wsd_fill_8
