*======================================================================
* test_mux.sp    three-way analog select for the test buffer
*======================================================================

.subckt test_mux in_out in_vg in_vp sel_out sel_vg sel_vp mux vdd vss

*----------------------------------------------------------------------
* Select complements
*----------------------------------------------------------------------
XMinv_out_p sel_out_b sel_out   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMinv_out_n sel_out_b sel_out   vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv_vg_p  sel_vg_b  sel_vg    vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMinv_vg_n  sel_vg_b  sel_vg    vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv_vp_p  sel_vp_b  sel_vp    vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMinv_vp_n  sel_vp_b  sel_vp    vss vss sg13_lv_nmos w=0.5u l=0.13u

*----------------------------------------------------------------------
* Transmission gates
*----------------------------------------------------------------------
* The gates carry no DC current, so their resistance adds no error.
* L = 0.5 um keeps the off leakage of the two idle gates small at
* 125 C, where it flows through the selected one.
XMsw_out_n  in_out    sel_out   mux vss sg13_lv_nmos w=1u   l=0.5u
XMsw_out_p  in_out    sel_out_b mux vdd sg13_lv_pmos w=2u   l=0.5u
XMsw_vg_n   in_vg     sel_vg    mux vss sg13_lv_nmos w=1u   l=0.5u
XMsw_vg_p   in_vg     sel_vg_b  mux vdd sg13_lv_pmos w=2u   l=0.5u
XMsw_vp_n   in_vp     sel_vp    mux vss sg13_lv_nmos w=1u   l=0.5u
XMsw_vp_p   in_vp     sel_vp_b  mux vdd sg13_lv_pmos w=2u   l=0.5u

.ends test_mux
