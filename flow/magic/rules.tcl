# Layout rule values that the project's Magic generators draw to (um).
# Each value is the kit's, from "SG13G2 Layout Rules, Rev. 0.4" (section and
# rule name beside it); one source of truth for every generator.
namespace eval ::wsd::rule {
    variable grid          0.005 ;# manufacturing grid (Magic's internal unit here)
    variable act_space     0.21  ;# §5.5 Act.b
    variable act_ext       0.23  ;# §5.5 Act.c  source/drain extension past the gate
    variable gat_width     0.13  ;# §5.8 Gat.a
    variable gat_space     0.18  ;# §5.8 Gat.b
    variable gat_endcap    0.18  ;# §5.8 Gat.c  GatPoly extension over Activ
    variable gat_act_space 0.07  ;# §5.8 Gat.d  GatPoly space to Activ
    variable cont          0.16  ;# §5.14 Cnt.a
    variable cont_space    0.18  ;# §5.14 Cnt.b
    variable act_enc_cont  0.07  ;# §5.14 Cnt.c
    variable gat_enc_cont  0.07  ;# §5.14 Cnt.d
    variable pcont_act     0.14  ;# §5.14 Cnt.e  Cont on GatPoly space to Activ
    variable cont_gat      0.11  ;# §5.14 Cnt.f  Cont on Activ space to GatPoly
    variable m1_width      0.16  ;# §5.16 M1.a
    variable m1_space      0.18  ;# §5.16 M1.b
    variable m1_space_wide 0.22  ;# §5.16 M1.e  (a line wider than 0.3 um)
    variable m1_endcap     0.05  ;# §5.16 M1.c1 endcap enclosure of Cont
    variable via           0.19  ;# §5.19 V1.a, §5.20 Vn.a
    variable via_space     0.22  ;# §5.19 V1.b
    variable mx_width      0.20  ;# §5.17 Mn.a
    variable mx_space      0.21  ;# §5.17 Mn.b
    variable mx_enc_via    0.005 ;# §5.17 Mn.c, §5.20 Vn.c enclosure of a via (Magic draws a via with it)
    variable mx_area       0.144 ;# §5.17 Mn.d minimum Metal(n) area (um^2)
    variable via_endcap    0.05  ;# §5.19 V1.c1, §5.17 Mn.c1 endcap enclosure of a via
    variable psd_enc_rppd  0.18  ;# §6.3 Rppd.b pSD enclosure of the resistor's GatPoly
    variable extb_enc_rppd 0.18  ;# §6.3 Rppd.d EXTBlock enclosure of the resistor's GatPoly
    variable extb_space    0.31  ;# EXTB.b EXTBlock space
    variable rppd_width    0.50  ;# §6.3 Rppd.a
    # For the dense rows (config/row_template.tcl derives the row from these).
    variable act_width     0.15  ;# §5.5 Act.a
    variable act_area      0.122 ;# §5.5 Act.d  minimum Activ area (um^2)
    variable nw_width      0.62  ;# §5.1 NW.a
    variable nw_enc_pact   0.31  ;# §5.1 NW.c   NWell enclosure of P+Activ
    variable nw_space_nact 0.31  ;# §5.1 NW.d   NWell space to external N+Activ
    variable nw_enc_ntie   0.24  ;# §5.1 NW.e   NWell enclosure of an NWell tie
    variable nw_space_ptie 0.24  ;# §5.1 NW.f   NWell space to a substrate tie
    variable psd_width     0.31  ;# §5.10 pSD.a pSD width
    variable psd_space     0.31  ;# §5.10 pSD.b pSD space or notch
    variable psd_enc_pact  0.18  ;# §5.10 pSD.c  pSD enclosure of P+Activ in NWell
    variable psd_enc_ptie  0.03  ;# §5.10 pSD.c1 pSD enclosure of P+Activ in PWell
    variable psd_space_nact 0.18 ;# §5.10 pSD.d  pSD space to N+Activ in PWell
    variable psd_space_ntie 0.03 ;# §5.10 pSD.d1 pSD space to N+Activ in NWell
    variable psd_enc_pgate 0.30  ;# §5.10 pSD.i  pSD enclosure of a PFET gate
    variable psd_space_ngate 0.30 ;# §5.10 pSD.j pSD space to an NFET gate
    variable psd_area      0.25  ;# §5.10 pSD.k  minimum pSD area (um^2)
    variable psd_over_cont 0.09  ;# §5.14 Cnt.g2 pSD overlap of Cont on pSD-Activ
    variable psd_space_cont 0.09 ;# §5.14 Cnt.g1 pSD space to Cont on nSD-Activ
    variable m1_area       0.09  ;# §5.16 M1.d  minimum Metal1 area (um^2)
    variable m1_wide       0.30  ;# §5.16 M1.e  width above which M1.e's spacing applies
    variable via1_enc      0.01  ;# §5.19 V1.c  Metal1 enclosure of Via1
    variable via1_endcap   0.05  ;# §5.19 V1.c1 Metal1 endcap enclosure of Via1
    variable act_enc_cont_digital 0.05 ;# §8.1 Cnt.c inside DigiBnd
    variable lu_ntie       20.0  ;# §7.2.2 LU.a P+Activ in NWell to an NWell tie, maximum
    variable lu_ptie       20.0  ;# §7.2.2 LU.b N+Activ in PWell to a substrate tie, maximum
}
