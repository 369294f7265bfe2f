# Writes gt_nmos.lef (pins only from the port labels) for the LEF gate tests.
load gt_nmos
lef write gt_nmos.lef -hide -pinonly
quit -noprompt
