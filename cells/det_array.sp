*======================================================================
* det_array.sp    main detector and its two replicas
*======================================================================

*----------------------------------------------------------------------
* One detector
*----------------------------------------------------------------------
.subckt det_cell rf vg vp out vdd vss

* input coupling and gate bias
XCc   rf   gate cap_cmim w=20u l=20u           $ 0.6 pF, passes about 2/3 of the tone against the gate load
XRb   gate vg   vss rppd w=1u l=27u            $ 7 kohm, line pole above 30 MHz with Cc + Cg

* rectifying device
XMn   drain gate src vss sg13_lv_nmos w=40u l=1u ng=8 rfmode=1 $ W.L = 40 um2 for matching, about 25 uA near threshold
XRs   src  vss  vss rppd w=6u l=231u           $ 10 kohm degeneration, loops' coupling near 0.64 by hand estimate; 6 um wide for matching
XCs   src  vss  cap_cmim w=40u l=40u           $ 2.4 pF, at least 9 Cgs so the source holds still at 2.4 GHz

* load
XMp   load vp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ triode trim element, W.L = 24 um2 for matching; with 7 kohm of Rl its VSD exceeds Vov/3 at every corner (open)
XRl   load drain vss rppd w=4u l=108.8u        $ 7 kohm takes more than half the drop at tt; leaves the PMOS
*                                               a share at ss_cold, where 9 kohm left it almost none and the
*                                               full-scale loop without gain; 4 um wide for matching
XCd   drain vss cap_cmim w=8u l=8u             $ 0.1 pF first RF roll-off at the drain

* output low-pass
XRf   drain out vss rppd w=1u l=38u            $ 10 kohm
XCf   out  vss  cap_cmim w=18u l=18u           $ 0.5 pF, pole near 32 MHz
.ends det_cell

*----------------------------------------------------------------------
* Array
*----------------------------------------------------------------------
.subckt det_array rf_main rf_full vg vp out out_zero out_full vdd vss
Xmain rf_main vg vp out      vdd vss det_cell
Xzero vss     vg vp out_zero vdd vss det_cell
Xfull rf_full vg vp out_full vdd vss det_cell

* line decoupling
XCg   vg vss cap_cmim w=36u l=36u                 $ 2 pF, holds the tones' leak through Rb to about 1 mV on vg
XCp   vp vss cap_cmim w=8u l=8u                   $ 0.1 pF against drain ripple through Cgd, small for the vp line pole
.ends det_array
