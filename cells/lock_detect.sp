*======================================================================
* lock_detect.sp    replica-difference comparator with built-in threshold
*======================================================================

.subckt lock_detect inp inn nbias lock vdd vss

* tail
XMt     tail  nbias vss  vss sg13_lv_nmos w=2u    l=1u          $ half-width unit, about 2.2 uA at tt

* input pair
* The pair is unequal (1:4) and the loads are cross-coupled with unequal
* ratios, so the pair trips up at about nUt ln 12 and down at about
* nUt ln 6.7 (near 110 and 90 mV at tt, rising with temperature).
XM1     a     inp   tail vss sg13_lv_nmos w=2u    l=2u          $ long and in weak inversion, so the tail keeps headroom at 0.5 V
XM2     b     inn   tail vss sg13_lv_nmos w=8u    l=2u   ng=4   $ four times XM1 for the built-in offset

* cross-coupled loads, 1 um fingers for exact ratios
XMa     a     a     vdd  vdd sg13_lv_pmos w=5u    l=1u   ng=5   $ diode on the inp side
XMac    b     a     vdd  vdd sg13_lv_pmos w=3u    l=1u   ng=3   $ 0.6 of XMa, holds lock until i(inn) = 0.6 i(inp)
XMb     b     b     vdd  vdd sg13_lv_pmos w=1u    l=1u          $ diode on the inn side
XMbc    a     b     vdd  vdd sg13_lv_pmos w=3u    l=1u   ng=3   $ 3 times XMb, holds unlock until i(inp) = 3 i(inn)

* output stage
XMo     s2    a     vdd  vdd sg13_lv_pmos w=5u    l=1u   ng=5   $ copies XMa, about 1.6 uA at tt once tripped
XMs     s2    nbias vss  vss sg13_lv_nmos w=1u    l=2u          $ about 0.7 uA sink
XMi1_p  lockb s2    vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u       $ logic inverters
XMi1_n  lockb s2    vss  vss sg13_lv_nmos w=0.3u  l=0.13u
XMi2_p  lock  lockb vdd  vdd sg13_lv_pmos w=1u    l=0.13u
XMi2_n  lock  lockb vss  vss sg13_lv_nmos w=0.5u  l=0.13u

* bias-off clamp
* With nbias at vss every current here stops and s2 and the tail would
* float, so a weak detector holds s2 low and lifts the tail until nbias
* is up. A floating tail stopped the operating point at ss_cold.
XMok_p  okb   vss   vdd  vdd sg13_lv_pmos w=0.15u l=20u         $ about 0.3 uA pull-up
XMok_n  okb   nbias vss  vss sg13_lv_nmos w=1u    l=1u          $ wins 30 to 130 mV below the final nbias
XMcl    s2    okb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u       $ clamp
XMok_ip ok    okb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u       $ logic inverter
XMok_in ok    okb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u
XMtu    tail  ok    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u       $ tail to vdd, so the pair is off
.ends lock_detect
