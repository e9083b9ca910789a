Gadroop standby: supply current of the powered-down channel
* ============================================================================
* standby.sp  Supply current and gate voltages in power-down
* ============================================================================
* The channel runs from its operating point until en falls at toff. The
* switches stay at the tracking vector, and the filter bypass closes, as the
* logic holds them in power-down. The standby current is the mean of vdda,
* vddd and the reference branch over the last 5 us. It comes from the
* transient, because a failed operating point would silently fall back to a
* transient one.

.param vdd=3.3 vddd=1.2
.param v1=0.6
.param toff=1u tstop=50u

.include ../spice/gadroop.spice
.include lib/reference.inc

* ----------------------------------------------------------------------------
* Supplies, reference and domain
* ----------------------------------------------------------------------------
Vdda     vdda 0         {vdd}
Vddd     vddd 0         {vddd}
XREFB    vdda iref en   bench_reference

Vreg     reg_out 0      {v1}
Rreg     reg_out vsense 10
Cdomain  vsense 0       1n

* ----------------------------------------------------------------------------
* Tracking vector, enable and bypass
* ----------------------------------------------------------------------------
Von      on_src 0       {vddd}
Voff     off_src 0      0
Rtrka    on_src trk_a   1k
Rbota    on_src bot_a   1k
Rtrkb    on_src trk_b   1k
Rbotb    on_src bot_b   1k
Rped     off_src ped    1k
Rramp    off_src ramp   1k
Ven      en_src 0       pwl(0 {vddd} {toff} {vddd} {toff+1n} 0)
Ren      en_src en      1k
Vbypass  bypass_src 0   pwl(0 0 {toff} 0 {toff+1n} {vddd})
Rbypass  bypass_src bypass 1k

XDUT     vdda vddd 0 iref vsense trk_a bot_a trk_b bot_b ped ramp cmp en bypass gadroop

* next stage of the comparator, a synchroniser input
XMln     cmp_b cmp 0 0       sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
XMlp     cmp_b cmp vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.29p ad=0.29p ps=2.36u pd=2.36u

.options method=gear reltol=1e-4
.tran 1n {tstop} 0 0.1u

.control
set num_threads=1
save all
run
write stress.raw

* on before toff, powered down over the last 5 us
meas tran idda_on avg i(vdda) from=0.5u to=0.9u
meas tran iddd_on avg i(vddd) from=0.5u to=0.9u
meas tran idda_off avg i(vdda) from=45u to=50u
meas tran iddd_off avg i(vddd) from=45u to=50u
meas tran cmp_off max v(cmp) from=45u to=50u
let on_ua = -(idda_on + iddd_on) * 1e6
let vdda_na = -idda_off * 1e9
let vddd_na = -iddd_off * 1e9
let standby_na = vdda_na + vddd_na
echo "on_ua = $&on_ua"
echo "vdda_na = $&vdda_na"
echo "vddd_na = $&vddd_na"
echo "cmp_off_v = $&cmp_off"

* A channel that never came on would pass, so the standby figure needs the
* operating current first.
if on_ua > 20
  echo "standby_na = $&standby_na"
else
  echo "standby: the channel drew under 20 uA before en fell"
end
.endc

.end
