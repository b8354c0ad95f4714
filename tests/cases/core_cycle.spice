mixer core over the LO cycle, tt
* A hand-written netlist of the circuit in doc/sizing.rst, the second
* simulation of the sizing's cycle means. Device sizes come from
* sizing/mixer.param. The unit counts of the passives are written out, and
* the test holds them to the parameter file.
.include mixer.param
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
Vdd vdd 0 1.2

* reference: IBIAS into the pin m, a replica switch holding the reference's
* drain near node A, the pMOS split into the diode of one mirror finger
* whose drain a switch finger holds near the same level, and the pin's
* decoupling
Ibias vdd m {ibias}
Xc m l r 0 sg13_lv_nmos w={sw_w*cascode_fingers*1e-6} l={sw_l*1e-6} ng={cascode_fingers}
Xref r n 0 0 sg13_lv_nmos w={tc_w*ref_fingers*1e-6} l={tc_l*1e-6} ng={ref_fingers}
Xsplit n r m m sg13_lv_pmos w={split_w*split_fingers*1e-6} l={split_l*1e-6} ng={split_fingers}
Xcd n m y 0 sg13_lv_nmos w={sw_w*diode_cascode_fingers*1e-6} l={sw_l*1e-6} ng={diode_cascode_fingers}
Xdio y n 0 0 sg13_lv_nmos w={tc_w*diode_fingers*1e-6} l={tc_l*1e-6} ng={diode_fingers}
Xdecm0 m 0 cap_cmim w={m_dec_w*1e-6} l={m_dec_w*1e-6}

* start-up: a few fingers of the L feed's mirror sense its current against
* a long nMOS, and two pMOS devices feed L and n until it flows
Xsense s p vdd vdd sg13_lv_pmos w={source_w*sense_fingers*1e-6} l={source_l*1e-6} ng={sense_fingers}
Xhold s vdd 0 0 sg13_lv_nmos w={hold_w*1e-6} l={hold_l*1e-6} ng=1
Xstartl l s vdd vdd sg13_lv_pmos w={start_l_w*1e-6} l={start_l_l*1e-6} ng=1
Xstartn n s vdd vdd sg13_lv_pmos w={start_n_w*1e-6} l={start_n_l*1e-6} ng=1

* LO common level
Xfeed pf n 0 0 sg13_lv_nmos w={tc_w*feed_fingers*1e-6} l={tc_l*1e-6} ng={feed_fingers}
Xfc p l pf 0 sg13_lv_nmos w={sw_w*cascode_fingers*1e-6} l={sw_l*1e-6} ng={cascode_fingers}
Xpref p p vdd vdd sg13_lv_pmos w={source_w*source_fingers*1e-6} l={source_l*1e-6} ng={source_fingers}
Xpsrc l p vdd vdd sg13_lv_pmos w={source_w*source_fingers*1e-6} l={source_l*1e-6} ng={source_fingers}
Xdrop l ld 0 rppd w={drop_w*1e-6} l={drop_l*1e-6} b=0
Xsrep ld l q 0 sg13_lv_nmos w={sw_w*replica_s_fingers*1e-6} l={sw_l*1e-6} ng={replica_s_fingers}
Xprep q q vdd vdd sg13_lv_pmos w={p_w*replica_p_fingers*1e-6} l={p_l*1e-6} ng={replica_p_fingers}
Xsink q n 0 0 sg13_lv_nmos w={tc_w*sink_fingers*1e-6} l={tc_l*1e-6} ng={sink_fingers}
Xdec0 l 0 cap_cmim w={l_dec_w*1e-6} l={l_dec_w*1e-6}
Xdec1 l 0 cap_cmim w={l_dec_w*1e-6} l={l_dec_w*1e-6}

* transconductors, quad and injection pair
Vim1 a a1 dc 0
Xm1 a1 g1 0 0 sg13_lv_nmos w={tc_w*tc_fingers*1e-6} l={tc_l*1e-6} ng={tc_fingers}
Xm2 b g2 0 0 sg13_lv_nmos w={tc_w*tc_fingers*1e-6} l={tc_l*1e-6} ng={tc_fingers}
Xm3 ifp lop a 0 sg13_lv_nmos w={sw_w*sw_fingers*1e-6} l={sw_l*1e-6} ng={sw_fingers}
Xm4 ifn lon a 0 sg13_lv_nmos w={sw_w*sw_fingers*1e-6} l={sw_l*1e-6} ng={sw_fingers}
Xm5 ifp lon b 0 sg13_lv_nmos w={sw_w*sw_fingers*1e-6} l={sw_l*1e-6} ng={sw_fingers}
Xm6 ifn lop b 0 sg13_lv_nmos w={sw_w*sw_fingers*1e-6} l={sw_l*1e-6} ng={sw_fingers}
Xp1 a b vdd vdd sg13_lv_pmos w={p_w*p_fingers*1e-6} l={p_l*1e-6} ng={p_fingers}
Xp2 b a vdd vdd sg13_lv_pmos w={p_w*p_fingers*1e-6} l={p_l*1e-6} ng={p_fingers}

* gate feeds
Xrlop l lop 0 rppd w={gate_r_w*1e-6} l={gate_r_l*1e-6} b=0
Xrlon l lon 0 rppd w={gate_r_w*1e-6} l={gate_r_l*1e-6} b=0
Xrg1 n g1 0 rppd w={gate_r_w*1e-6} l={gate_r_l*1e-6} b=0
Xrg2 n g2 0 rppd w={gate_r_w*1e-6} l={gate_r_l*1e-6} b=0

* LO from 50 ohm through the coupling caps, 0.4 V peak per side
Vlop lops 0 dc 0 sin(0 0.4 2.395e9)
Vlon lons 0 dc 0 sin(0 -0.4 2.395e9)
Rlop lops lopin 50
Rlon lons lonin 50
Xclop0 lop lopin cap_cmim w={lo_cc_w*1e-6} l={lo_cc_w*1e-6}
Xclop1 lop lopin cap_cmim w={lo_cc_w*1e-6} l={lo_cc_w*1e-6}
Xclon0 lon lonin cap_cmim w={lo_cc_w*1e-6} l={lo_cc_w*1e-6}
Xclon1 lon lonin cap_cmim w={lo_cc_w*1e-6} l={lo_cc_w*1e-6}

* RF pins terminated in 50 ohm, no signal
Rrfp rfpin 0 50
Rrfn rfnin 0 50
Xcrfp0 g1 rfpin cap_cmim w={rf_cc_w*1e-6} l={rf_cc_w*1e-6}
Xcrfp1 g1 rfpin cap_cmim w={rf_cc_w*1e-6} l={rf_cc_w*1e-6}
Xcrfp2 g1 rfpin cap_cmim w={rf_cc_w*1e-6} l={rf_cc_w*1e-6}
Xcrfn0 g2 rfnin cap_cmim w={rf_cc_w*1e-6} l={rf_cc_w*1e-6}
Xcrfn1 g2 rfnin cap_cmim w={rf_cc_w*1e-6} l={rf_cc_w*1e-6}
Xcrfn2 g2 rfnin cap_cmim w={rf_cc_w*1e-6} l={rf_cc_w*1e-6}

* loads
Xrlp0 vdd ifp 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xrlp1 vdd ifp 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xrlp2 vdd ifp 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xrlp3 vdd ifp 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xrln0 vdd ifn 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xrln1 vdd ifn 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xrln2 vdd ifn 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xrln3 vdd ifn 0 rppd w={rl_w*1e-6} l={rl_l*1e-6} b=0
Xclp0 vdd ifp cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}
Xclp1 vdd ifp cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}
Xclp2 vdd ifp cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}
Xclp3 vdd ifp cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}
Xcln0 vdd ifn cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}
Xcln1 vdd ifn cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}
Xcln2 vdd ifn cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}
Xcln3 vdd ifn cap_cmim w={cl_w*1e-6} l={cl_w*1e-6}

.nodeset v(n)=0.55 v(m)=0.95 v(l)=1.0 v(s)=1.2 v(a)=0.45 v(b)=0.45 v(q)=0.45 v(ifp)=0.9 v(ifn)=0.9

* 80 ns to settle, then 24 LO periods
.control
set num_threads=1
tran 2p 90.02088n 0
meas tran hand_m1 avg i(vim1) from=80n to=90.02088n
meas tran hand_vdd avg i(vdd) from=80n to=90.02088n
let m1_ma = 1e3 * hand_m1
let core_ma = -1e3 * hand_vdd
echo "m1_ma = $&m1_ma"
echo "core_ma = $&core_ma"
.endc
.end
