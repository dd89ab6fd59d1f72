# lock_detect design notes

The comparator is an NMOS pair at a 1:4 width ratio (L = 2 um) on a 2.2 uA tail. Cross-coupled PMOS loads with unequal ratios (0.6 on the `inp` side, 3 on the `inn` side) set the two trip points, so no separate offset current is needed. A copy of the `inp`-side load against a 0.7 uA sink feeds two inverters. While nbias is off, a 0.3 uA detector holds the output low and lifts the tail.

## 1 Failures met during design

### 1.1 First threshold too high

A 1:8 pair tripped at 133 mV rising and 114 mV falling at tt, and at 197 mV and 174 mV at ff_hot, within 3 mV of the 200 mV difference of locked replicas. The pair runs in moderate inversion, so each factor of e in current ratio is worth about 42 mV, not the 34 mV of the weak-inversion estimate. The pair ratio is now 1:4.

### 1.2 Hysteresis too small

With the `inp`-side load ratio at 0.5 the hysteresis was 14 mV. A ratio of 0.6 gives 17 mV at tt.

### 1.3 Floating tail with the bias off

With the bias off the tail floated, and the operating point stopped at ss_cold with the passives at the opposite extreme. The tail is now pulled to vdd while the bias is off, with no current drawn.
