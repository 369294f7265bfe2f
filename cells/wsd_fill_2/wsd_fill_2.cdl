* wsd_fill_2 schematic, written by flow/cell/write_cdl.tcl from cells/wsd_fill_2/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: VDD VSS

* wsd_fill_2 at sizing default: 
.SUBCKT wsd_fill_2 VDD VSS
.ENDS wsd_fill_2
