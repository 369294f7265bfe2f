# Writes gt_nmos.gds from gt_nmos.mag (tests/gates.test); own Magic process.
load gt_nmos
gds write gt_nmos.gds
quit -noprompt
