# Test cell for the sign-off gate tests (tests/gates.test): one sg13_lv_nmos,
# W 1 um, L 0.13 um, drawn by paint so every pin is a labelled Metal1 port, with
# its own substrate tap (pin B). Ports in .subckt order: D G S B.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gt_nmos_draw.tcl
# Drawing, GDS writing, extraction and LEF writing each run in their own Magic
# process (see the toolchain notes: a second write in one session lost shapes).
load gt_nmos -silent
proc pb {x0 y0 x1 y1 layer} { box ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer }
proc pin {x0 y0 x1 y1 name index} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal1
    port make $index
}
# device: diffusion 0.81 x 1.0 um, gate poly 0.13 um wide crossing it
pb 0 0 0.81 1.0 ndiff
pb 0.07 0.07 0.23 0.93 ndc
pb 0.58 0.07 0.74 0.93 ndc
pb 0.34 -0.18 0.47 1.18 poly
pb 0.255 1.18 0.555 1.48 poly
pb 0.325 1.25 0.485 1.41 pc
# substrate tap: pSD area 0.87 x 0.46 um, above the 0.25 um^2 of rule pSD.k
pb 0 -0.9 0.81 -0.5 psd
pb 0.07 -0.83 0.74 -0.57 psc
# Metal1: source and drain 0.25 um apart (rule M1.b: 0.18 um)
pb 0.02 0.07 0.28 0.93 m1
pb 0.53 0.07 0.79 0.93 m1
pb 0.25 1.2 0.56 1.6 m1
pb 0 -0.88 0.81 -0.52 m1
pin 0.53 0.3 0.79 0.7 D 1
pin 0.25 1.3 0.56 1.5 G 2
pin 0.02 0.3 0.28 0.7 S 3
pin 0.2 -0.8 0.6 -0.6 B 4
save gt_nmos
quit -noprompt
