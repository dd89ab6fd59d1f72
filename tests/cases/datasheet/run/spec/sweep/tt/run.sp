* deck of bench sweep (test case, written for tests/test_datasheet.py)
Vsup   vsup 0 1.2
Xbias  bias_en nbias vdd 0 bias_gen
.end
