* inductor2: symmetric square spiral on TopMetal2 with TopMetal1 underpasses, between P and M.
* The model is analytical, because no field solver is installed. Its figures come from closed
* expressions of the drawn shape and the kit's layer data, not from a simulation of the fields.
*
* L is the modified Wheeler expression of a square spiral, K1 mu0 n^2 d_avg / (1 + K2 rho) with
* K1 2.34, K2 2.75, n = nr_r, d_avg = (d_out + d) / 2 and rho = (d_out - d) / (d_out + d). A Greenhouse
* sum over the drawn segments (models/greenhouse.py) is held against it in the tests.
* R at DC is the sheet resistance times the centreline length over the printed width of each
* layer, plus the TopVia2 groups of the crossings. The skin effect follows the strip of thickness t
* fed from both faces, Z = R_dc x coth(x) with x = (1 + j) t / (2 delta), realised per layer by
* three R-L sections whose values come from models/skin_ladder.py. At 4.79 GHz delta is 1.32 um in
* TopMetal2 and 1.38 um in TopMetal1, and R rises by 13.9 and 2.4 percent. The resistors carry
* the layers' temperature coefficients and the inductors do not, so the skin corners follow the
* resistivity with the simulator temperature.
* The plate capacitance is the drawn metal area over the oxide down to the substrate, with the
* fringe of the outer and inner rims at Magic's 31 aF/um of TopMetal2 perimeter, half at P and half
* at M towards SUB, with no substrate resistance. cplate=0 leaves it out, and fringe=0 leaves the
* area part alone, which the own extraction reads to hold the model against Magic's plate figure.
*
* Left out, with estimates at 4.79 GHz for w 6, s 2.1, d 167.4, nr_r 5 (10.0 nH, R 9.9 ohm, Q 30):
* - current crowding across the width, from the other turns and the strip's own edges. A 2D filament
*   estimate of the winding's cross-section (models/crowding.py) gives 1.34 times the modelled R of
*   TopMetal2, and 1.84 times at w 10, nr_r 7. The inner turns see more than that.
* - substrate loss. Taking rho_sub / (2 D), about 1 kohm, under the spiral (50 ohm cm, D 244 um) in
*   series with the plate capacitance, half at each end, the P end alone adds 0.42 mS, a Q of 7.9.
*   With crowding and substrate loss the Q at 4.79 GHz comes to about 6, against the model's 30.
* - the capacitance between turns and at the crossings, and the fringe along the turns' inner
*   edges, which the neighbouring turns shield.
*
* Kit figures, SG13G2 process specification rev. 1.2 (libs.doc/doc/SG13G2_os_process_spec.pdf):
* sheet resistance 11 mohm TopMetal2 and 18 mohm TopMetal1 (2.13), temperature coefficients 3800
* and 3700 ppm/K (2.13), line width delta -140 and -100 nm (2.13), TopVia2 1.1 ohm per cut (2.14),
* thicknesses 3.0 and 2.0 um (2.16), substrate 50 ohm cm (2.13). The kit gives no coefficient for
* TopVia2, so it takes TopMetal2's. Dielectric 4.1 and 11.23 um from TopMetal2 and 6.43 um from
* TopMetal1 down to the substrate (libs.tech/parasitics/itf/sg13g2_typ.itf, the same stack as
* libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs), which is Magic's area capacitance of 3.233 and
* 5.649 aF/um2 (libs.tech/magic/ihp-sg13g2-extract.tech). TopVia2 0.9 um, space 1.06 um, enclosure
* 0.5 um (TV2.a to TV2.d, libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json).
*
* Shape taken for the lengths, as ermine::spiral draws it: turn k has the centreline side
* d_out - w - 2 k (w + s). Each crossing swaps two turns on the vertical axis, the TopMetal2 branch
* with a jog of w + s along the axis, the TopMetal1 branch in, along and out by w + s each, with a
* group of TopVia2 at each end, as many cuts as fit in a w by w square. Turn 0 opens by w + s at the
* middle of its bottom side for the two leads, each of length lead. The netlist carries no lead, so
* the leads (1.5 w plus the 30 um keep-out each, as drawn) are left out unless lead is given.

.subckt inductor2 P M SUB w=2 s=2.1 d=20 nr_r=1 cplate=1 lead=0 fringe=31e-18

* a geometry outside these limits divides by zero, and ngspice stops on the infinite value
.param okay={1 / ((nr_r >= 1) * (nr_r == floor(nr_r)) * (w >= 2) * (s >= 2) * (d > 0) * (lead >= 0) * (fringe >= 0) * ((cplate == 0) + (cplate == 1)))}

* kit figures
.param rsh_tm2=0.011 rsh_tm1=0.018 tc_tm2=3.8e-3 tc_tm1=3.7e-3
.param delta_w_tm2=-0.14 delta_w_tm1=-0.10 thick_tm2=3.0 thick_tm1=2.0
.param r_cut=1.1 cut_size=0.9 cut_space=1.06 cut_enclosure=0.5
.param eps_ox=4.1 height_tm2=11.23 height_tm1=6.43
.param pi=3.141592653589793 mu0=1.2566370614e-6 eps0=8.854e-12

* skin ladder, from models/skin_ladder.py
.param skin_ratio1=2.002 skin_corner1=19.74
.param skin_ratio2=2.663 skin_corner2=85.01
.param skin_ratio3=22.56 skin_corner3=664.7

* shape
.param pitch={w + s}
.param outer={d + 2 * nr_r * w + 2 * (nr_r - 1) * s}
.param crossings={nr_r - 1}
.param length_total={4 * nr_r * (outer - w) - 4 * pitch * nr_r * (nr_r - 1) - pitch + 2 * lead + 2 * crossings * pitch}
.param length_tm1={crossings * 3 * pitch}
.param length_tm2={length_total - length_tm1}
.param cuts={floor((w - 2 * cut_enclosure + cut_space) / (cut_size + cut_space)) ** 2}

* inductance
.param d_avg={(outer + d) / 2}
.param fill={(outer - d) / (outer + d)}
.param l_wheeler={2.34 * mu0 * nr_r ** 2 * d_avg * 1e-6 / (1 + 2.75 * fill)}

* resistance at DC
.param r_tm2={okay * rsh_tm2 * length_tm2 / (w + delta_w_tm2)}
.param r_tm1={max(rsh_tm1 * length_tm1 / (w + delta_w_tm1), 1e-6)}
.param r_via={max(2 * crossings * r_cut / cuts, 1e-6)}

* skin ladders, corners in units of f_layer = rsh / (pi mu0 t)
.param f_tm2={rsh_tm2 / (pi * mu0 * thick_tm2 * 1e-6)}
.param f_tm1={rsh_tm1 / (pi * mu0 * thick_tm1 * 1e-6)}
.param l_skin_tm2={r_tm2 / (2 * pi * f_tm2)}
.param l_skin_tm1={r_tm1 / (2 * pi * f_tm1)}
.param l_internal={(l_skin_tm2 + l_skin_tm1) * (skin_ratio1 / skin_corner1 + skin_ratio2 / skin_corner2 + skin_ratio3 / skin_corner3)}

* plate capacitance, and the fringe at the outer and inner rims, which a tank tuned without it
* would leave about 7 percent high
.param c_half={cplate * (eps0 * eps_ox * 1e-6 * w * (length_tm2 / height_tm2 + length_tm1 / height_tm1) + fringe * 4 * (outer + d)) / 2}

Rtm2 P tm2_1 r={r_tm2} tc1={tc_tm2}
Rtm2_skin1 tm2_1 tm2_2 r={skin_ratio1 * r_tm2} tc1={tc_tm2}
Ltm2_skin1 tm2_1 tm2_2 {skin_ratio1 * l_skin_tm2 / skin_corner1}
Rtm2_skin2 tm2_2 tm2_3 r={skin_ratio2 * r_tm2} tc1={tc_tm2}
Ltm2_skin2 tm2_2 tm2_3 {skin_ratio2 * l_skin_tm2 / skin_corner2}
Rtm2_skin3 tm2_3 tm1_0 r={skin_ratio3 * r_tm2} tc1={tc_tm2}
Ltm2_skin3 tm2_3 tm1_0 {skin_ratio3 * l_skin_tm2 / skin_corner3}

Rtm1 tm1_0 tm1_1 r={r_tm1} tc1={tc_tm1}
Rtm1_skin1 tm1_1 tm1_2 r={skin_ratio1 * r_tm1} tc1={tc_tm1}
Ltm1_skin1 tm1_1 tm1_2 {skin_ratio1 * l_skin_tm1 / skin_corner1}
Rtm1_skin2 tm1_2 tm1_3 r={skin_ratio2 * r_tm1} tc1={tc_tm1}
Ltm1_skin2 tm1_2 tm1_3 {skin_ratio2 * l_skin_tm1 / skin_corner2}
Rtm1_skin3 tm1_3 via r={skin_ratio3 * r_tm1} tc1={tc_tm1}
Ltm1_skin3 tm1_3 via {skin_ratio3 * l_skin_tm1 / skin_corner3}

Rvia via coil r={r_via} tc1={tc_tm2}
Lcoil coil M {l_wheeler - l_internal}

Cplate_p P SUB {c_half}
Cplate_m M SUB {c_half}

.ends inductor2
