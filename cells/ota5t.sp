*======================================================================
* ota5t.sp    NMOS-input five-transistor loop amplifier
*======================================================================

.subckt ota5t inp inn out nbias vdd vss

* tail, two bias units
XMt  tail nbias vss  vss sg13_lv_nmos w=8u  l=1u ng=2 $ 10 uA

* input pair
XM1  mir  inp   tail vss sg13_lv_nmos w=4u  l=16u    $ W.L = 64 um2 for offset; narrow and long, so the tail sits
XM2  out  inn   tail vss sg13_lv_nmos w=4u  l=16u    $ near 0.29 V at 0.85 V in and the output can reach the mirror level

* mirror load
XM3  mir  mir   vdd  vdd sg13_lv_pmos w=16u l=2u ng=2 $ wide, so the balanced output sits high (0.56 V at ss_cold)
XM4  out  mir   vdd  vdd sg13_lv_pmos w=16u l=2u ng=2 $ and the drivers copy its current density
.ends ota5t
