* deck of bench testpin (test case, written for tests/test_datasheet.py)
Vdd       vdd       0         1.2
Ibias     vdd       nbias     5u
XMbias    nbias     nbias     0      0    sg13_lv_nmos w=4u l=1u
.end
