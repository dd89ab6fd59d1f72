*======================================================================
* test_buffer.sp    rail-to-rail Miller follower for the test pin
*======================================================================

.subckt test_buffer inp inn out nbias en vdd vss

*----------------------------------------------------------------------
* Enable
*----------------------------------------------------------------------
* Off pulls every bias line to its rail, so the output pair is cut off
* and the pin floats. The switches are minimum size.
XMen_p      en_b      en        vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
XMen_n      en_b      en        vss       vss  sg13_lv_nmos w=0.5u l=0.13u
XMbias_on   bias_n    en        nbias     vss  sg13_lv_nmos w=1u   l=0.13u      $ gates only, no DC current
XMbias_off  bias_n    en_b      vss       vss  sg13_lv_nmos w=1u   l=0.13u
XMbiasp_off bias_p    en        vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
XMcascp_off casc_p    en        vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
XMmirr_off  mirror    en        vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
XMdrv_off   stage2    en        vdd       vdd  sg13_lv_pmos w=1u   l=0.13u

*----------------------------------------------------------------------
* Bias lines
*----------------------------------------------------------------------
* PMOS reference
XMref       bias_p    bias_n    vss       vss  sg13_lv_nmos w=2u   l=1u         $ half a bias unit, 2.5 uA
XMref_p     bias_p    bias_p    vdd       vdd  sg13_lv_pmos w=10u  l=2u  ng=2  $ 2.5 uA per 10u/2u on bias_p

* upper cascode gate: the rppd drop puts the upper folding nodes 0.2 V below vdd
XMcascp_ref casc_p    bias_n    vss       vss  sg13_lv_nmos w=2u   l=1u         $ 2.5 uA
XMcascp_rep casc_p    casc_p    casc_p_top vdd sg13_lv_pmos w=5u   l=1u        $ copy of the upper cascode
XRcascp     vdd       casc_p_top vdd           rppd w=0.5u l=154u              $ 80 kohm, 0.2 V at 2.5 uA

* lower cascode gate: the lower folding nodes sit about 0.2 V above vss
XMcascn_src casc_n    bias_p    vdd       vdd  sg13_lv_pmos w=10u  l=2u  ng=2  $ 2.5 uA
XMcascn_rep casc_n    casc_n    casc_n_bot vss sg13_lv_nmos w=3u   l=1u         $ copy of the lower cascode
XRcascn     casc_n_bot vss      vss            rppd w=0.5u l=144u              $ 75 kohm

* sink gate
XMsink_src  bias_sink bias_p    vdd       vdd  sg13_lv_pmos w=10u  l=2u  ng=2  $ 2.5 uA
XMsink_ref  bias_sink bias_sink vss       vss  sg13_lv_nmos w=10u  l=8u  ng=2  $ the sinks copy it 1.6 times

*----------------------------------------------------------------------
* Input pairs
*----------------------------------------------------------------------
* The PMOS pair covers the bottom of the range and the NMOS pair the
* top. Both drain into folding nodes, so neither limits the other.
XMtail_n    tail_n    bias_n    vss       vss  sg13_lv_nmos w=2u   l=1u         $ 2.5 uA
XMin_n1     upper_l   inn       tail_n    vss  sg13_lv_nmos w=12u  l=6u  ng=2  $ 72 um2 for offset; W/L 2 lifts VGS off the top rail
XMin_n2     upper_r   inp       tail_n    vss  sg13_lv_nmos w=12u  l=6u  ng=2
XMtail_p    tail_p    bias_p    vdd       vdd  sg13_lv_pmos w=10u  l=2u  ng=2  $ 2.5 uA
XMin_p1     lower_l   inn       tail_p    vdd  sg13_lv_pmos w=20u  l=2u  ng=4  $ weak inversion; the body effect lifts tail_p at low input
XMin_p2     lower_r   inp       tail_p    vdd  sg13_lv_pmos w=20u  l=2u  ng=4

*----------------------------------------------------------------------
* Folded cascode
*----------------------------------------------------------------------
XMtop_l     upper_l   mirror    vdd       vdd  sg13_lv_pmos w=40u  l=4u  ng=8  $ VSD,sat under 0.15 V; 160 um2 for offset
XMtop_r     upper_r   mirror    vdd       vdd  sg13_lv_pmos w=40u  l=4u  ng=8
XMcasp_l    mirror    casc_p    upper_l   vdd  sg13_lv_pmos w=10u  l=1u  ng=2  $ twice its bias copy, same density
XMcasp_r    stage2    casc_p    upper_r   vdd  sg13_lv_pmos w=10u  l=1u  ng=2
XMcasn_l    mirror    casc_n    lower_l   vss  sg13_lv_nmos w=4u   l=1u         $ 4/3 of its bias copy, same density
XMcasn_r    stage2    casc_n    lower_r   vss  sg13_lv_nmos w=4u   l=1u
XMsink_l    lower_l   bias_sink vss       vss  sg13_lv_nmos w=16u  l=8u  ng=2  $ 4.4 uA, above the PMOS tail; long for offset
XMsink_r    lower_r   bias_sink vss       vss  sg13_lv_nmos w=16u  l=8u  ng=2

*----------------------------------------------------------------------
* Output stage
*----------------------------------------------------------------------
XMdrv       out       stage2    vdd       vdd  sg13_lv_pmos w=4u   l=0.5u      $ W/L 8 keeps stage2 under the upper cascode at ff
XMload      out       bias_n    vss       vss  sg13_lv_nmos w=24u  l=2u  ng=6  $ 20 to 30 uA, sets the down slew into 50 pF
XRzero      stage2    comp      vss            rppd w=1u l=180u                $ 47 kohm, zero near the output pole
XCmiller    comp      out       cap_cmim w=73u l=73u                           $ 8 pF, bottom plate on the pin

.ends test_buffer
