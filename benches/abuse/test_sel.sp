abuse test_sel: test select cycled through every code with the loops running
*======================================================================
* test_sel.sp    whole macro, test select cycled 1, 2, 3, 0
*======================================================================

.include benches/top_fixture.sp
.param sel0=0 sel1=0
Venv env 0 0

* Codes 1 (out), 2 (vg), 3 (vp) and 0 for 1.5 us each from 2.5 us. The
* fixture's select sources stay at 0 V, and a current into each select
* node moves it to the wanted level behind the same 100 ohm.
Vcode0 code0 0 pwl(0 0 2.5u 0 2.5001u {vdd} 4.0u {vdd} 4.0001u 0 5.5u 0 5.5001u {vdd} 7.0u {vdd} 7.0001u 0)
Vcode1 code1 0 pwl(0 0 4.0u 0 4.0001u {vdd} 7.0u {vdd} 7.0001u 0)
Bcode0 0 test_sel0 i = v(code0)/100
Bcode1 0 test_sel1 i = v(code1)/100

.save v(xtop.out_zero) v(xtop.out_full) v(ready) v(xtop.lock) v(test_pin) v(xtop.mux)
.save v(out) v(xtop.vg) v(xtop.vp)

.control
set xtrtol=7
tran 30p 8.5u
wrdata abuse.txt v(xtop.out_zero) v(xtop.out_full) v(ready) v(xtop.lock) v(test_pin) v(out) v(xtop.vg) v(xtop.vp)
echo "signals out_zero out_full ready lock test_pin out vg vp" > abuse_events.txt
echo "enable 200.05e-9 2.5e-6" >> abuse_events.txt
echo "select_out 2.5e-6 4.0e-6 out" >> abuse_events.txt
echo "select_vg 4.0e-6 5.5e-6 vg" >> abuse_events.txt
echo "select_vp 5.5e-6 7.0e-6 vp" >> abuse_events.txt
echo "select_off 7.0e-6 8.5e-6" >> abuse_events.txt
.endc
.end
