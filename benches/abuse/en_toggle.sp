abuse en_toggle: enable dropped and raised again while the loops settle
*======================================================================
* en_toggle.sp    whole macro, en low for 300 ns mid-settle
*======================================================================

.include benches/top_fixture.sp
.param sel0=0 sel1=0
Venv env 0 0

* en rises at 200 ns from the fixture, falls at 1.0 us and rises at
* 1.3 us. A current into en moves it to that level behind the same
* 100 ohm.
Vwant  en_want 0 pwl(0 0 200n 0 200.1n {vdd} 1.0u {vdd} 1.0001u 0 1.3u 0 1.3001u {vdd})
Bwant  0 en i = (v(en_want) - v(en_s))/100

.save v(xtop.out_zero) v(xtop.out_full) v(ready) v(xtop.lock) v(xtop.vg) v(xtop.vp)

.control
set xtrtol=7
tran 30p 4.3u
wrdata abuse.txt v(xtop.out_zero) v(xtop.out_full) v(ready) v(xtop.lock) v(xtop.vg) v(xtop.vp)
echo "signals out_zero out_full ready lock vg vp" > abuse_events.txt
echo "enable 200.05e-9 1.0e-6" >> abuse_events.txt
echo "enable_dropped 1.0e-6 1.3e-6" >> abuse_events.txt
echo "enable_again 1.30005e-6 4.3e-6" >> abuse_events.txt
.endc
.end
