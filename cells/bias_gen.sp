*======================================================================
* bias_gen.sp    constant-gm bias with start-up and power-down
*======================================================================

.subckt bias_gen en nbias pref vdd vss

*----------------------------------------------------------------------
* Enable
*----------------------------------------------------------------------
xmen_p  enb en   vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; logic inverter
xmen_n  enb en   vss vss sg13_lv_nmos w=0.3u l=0.13u  ; logic inverter

*----------------------------------------------------------------------
* Constant-gm core
*----------------------------------------------------------------------
xmn1    nbias nbias vss vss sg13_lv_nmos w=4u  l=1u        ; one consumer unit, so nbias is the unit's gate voltage
xmn2    pgate nbias rs  vss sg13_lv_nmos w=16u l=1u ng=4   ; four units, K = 4
xrs     rs    vss   vss     rppd         w=0.5u l=210u      ; about 110 kohm, sets 5 uA per unit at tt
xmp1    nbias pgate vdd vdd sg13_lv_pmos w=4u  l=1u ng=4   ; four times the diode, M = 4
xmp2    pgate pgate vdd vdd sg13_lv_pmos w=1u  l=1u        ; quarter-current side keeps the core near 5 uA
xcw1    nbias vss cparasitic c=50f                          ; wire to the consumers

*----------------------------------------------------------------------
* pref branch
*----------------------------------------------------------------------
xmnr    pref  nbias vss vss sg13_lv_nmos w=4u  l=1u        ; one NMOS unit
xmpr    pref  pref  vdd vdd sg13_lv_pmos w=2u  l=1u        ; one PMOS unit, so pref is its gate voltage
xcd     pref  vdd   cap_cmim w=14u l=14u                    ; 0.3 pF against switch charge at the end of the hold
xcw2    pref  vss   cparasitic c=50f                        ; wire to the line drivers

*----------------------------------------------------------------------
* Speed-up branch
*----------------------------------------------------------------------
* Eight more unit pairs share pref during start-up and slew the 2 pF of
* driver gates. They are removed in three steps so that neither nbias
* nor pref takes their channel charge: gates isolated, drains opened,
* gates pulled off.
xmpx    xm    px    vdd vdd sg13_lv_pmos w=16u l=1u ng=8   ; eight PMOS units, same density as xmpr
xmnx    xm    nx    vss vss sg13_lv_nmos w=32u l=1u ng=8   ; eight NMOS units, same density as xmnr
xmsn    xm    t5    pref vss sg13_lv_nmos w=2u  l=0.13u     ; drain switch, carries only the imbalance
xmsp    xm    t4    pref vdd sg13_lv_pmos w=4u  l=0.13u ng=2
xmgn    nx    t3    nbias vss sg13_lv_nmos w=1u  l=0.13u    ; gate switches, sized to follow pref at ss
xmgpn   px    t3    pref vss sg13_lv_nmos w=2u  l=0.13u
xmgpp   px    t2    pref vdd sg13_lv_pmos w=4u  l=0.13u ng=2
xmon    nx    t6    vss vss sg13_lv_nmos w=0.3u l=0.13u     ; gate pull-offs
xmop    px    t7    vdd vdd sg13_lv_pmos w=0.3u l=0.13u

*----------------------------------------------------------------------
* Speed-up timer and sequence
*----------------------------------------------------------------------
xmpt    tm    enb   vdd vdd sg13_lv_pmos w=0.15u l=20u      ; about 0.3 uA, independent of the core state
xct     tm    vss   cap_cmim w=8u l=8u                      ; 0.1 pF, runs out about 200 ns after enable at tt
xmnt    tm    enb   vss vss sg13_lv_nmos w=0.3u l=0.13u     ; reset while disabled
xmi1_p  t1    tm    vdd vdd sg13_lv_pmos w=0.3u l=1u        ; long channel limits crowbar on the slow ramp
xmi1_n  t1    tm    vss vss sg13_lv_nmos w=0.3u l=1u
xmi2_p  t2    t1    vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmi2_n  t2    t1    vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi3_p  t3    t2    vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmi3_n  t3    t2    vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi4_p  t4    t3    vdd vdd sg13_lv_pmos w=0.3u l=2u        ; long channel delays the drain switches
xmi4_n  t4    t3    vss vss sg13_lv_nmos w=0.3u l=2u
xmi5_p  t5    t4    vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmi5_n  t5    t4    vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi6_p  t6    t5    vdd vdd sg13_lv_pmos w=0.3u l=2u        ; long channel delays the pull-offs
xmi6_n  t6    t5    vss vss sg13_lv_nmos w=0.3u l=2u
xmi7_p  t7    t6    vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmi7_n  t7    t6    vss vss sg13_lv_nmos w=0.3u l=0.13u

*----------------------------------------------------------------------
* Start-up
*----------------------------------------------------------------------
xmpsu   sx    enb   vdd vdd sg13_lv_pmos w=0.15u l=20u      ; about 0.3 uA pull-up
xmnsd   sx    nbias vss vss sg13_lv_nmos w=2u  l=2u         ; releases sx once the core runs
xmnst   pgate sx    nbias vss sg13_lv_nmos w=1u l=0.5u      ; kicks both core nodes off the zero state

*----------------------------------------------------------------------
* Power-down
*----------------------------------------------------------------------
xmnsx   sx    enb   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnpd   nbias enb   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmppg   pgate en    vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmppr   pref  en    vdd vdd sg13_lv_pmos w=1u   l=0.13u

.ends bias_gen
