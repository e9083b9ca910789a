* ============================================================================
* reference.inc  Bench reference branch with its own enable
* ============================================================================
* A reference with a per-branch enable: 5 uA into iref with 1 GOhm of
* output resistance while en is high, and nothing while it is low. The
* branch draws from the vdda node that it is given, so its current is
* counted with the channel's.

.subckt bench_reference vdda iref en
Bref   vdda iref I = (5u + (v(vdda) - v(iref)) / 1g) * 0.5 * (1 + tanh((v(en) - {vddd/2}) / 20m))
.ends bench_reference
