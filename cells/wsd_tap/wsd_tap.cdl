* wsd_tap schematic, written by flow/cell/write_cdl.tcl from cells/wsd_tap/cell.tcl
* (whetstone-div specification, §8.2: a schematic not derived from the layout).
* Ports: VDD VSS

* wsd_tap at sizing default: 
.SUBCKT wsd_tap VDD VSS
.ENDS wsd_tap
