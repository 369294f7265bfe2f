# rsx_tap: test cell of tests/row_sim.test, no device.
kind row_physical
behaviour { No device. }
port VDD inout power
port VSS inout ground
