*======================================================================
* bias_gen.sp    constant-gm bias with start-up and power-down
*======================================================================

.subckt bias_gen en nbias vdd vss

* enable
XMen_p  enb   en    vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u       $ logic inverter
XMen_n  enb   en    vss  vss sg13_lv_nmos w=0.3u  l=0.13u

*----------------------------------------------------------------------
* Constant-gm core
*----------------------------------------------------------------------
XMn1    nbias nbias vss  vss sg13_lv_nmos w=4u    l=1u          $ one consumer unit, so nbias is its gate voltage
XMn2    pgate nbias rs   vss sg13_lv_nmos w=16u   l=1u   ng=4   $ four units, K = 4
XRs     rs    vss   vss      rppd         w=0.5u  l=210u        $ about 110 kohm, a unit at VDS = 0.5 V takes 5 uA at tt
XMp1    nbias pgate vdd  vdd sg13_lv_pmos w=4u    l=1u   ng=4   $ four times the diode, so the resistor side takes
XMp2    pgate pgate vdd  vdd sg13_lv_pmos w=1u    l=1u          $ a quarter of the diode current

*----------------------------------------------------------------------
* Start-up
*----------------------------------------------------------------------
XMpsu   sx    enb   vdd  vdd sg13_lv_pmos w=0.15u l=20u         $ about 0.3 uA pull-up
XMnsd   sx    nbias vss  vss sg13_lv_nmos w=2u    l=2u          $ weak, so sx stays high until the core is near final
XMnst   pgate sx    nbias vss sg13_lv_nmos w=1u   l=0.5u        $ pulls pgate into nbias from the zero state

*----------------------------------------------------------------------
* Power-down
*----------------------------------------------------------------------
XMnsx   sx    enb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u       $ logic-sized pulls, no load in operation
XMnpd   nbias enb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u
XMppg   pgate en    vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u
.ends bias_gen
