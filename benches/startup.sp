* ----------------------------------------------------------------------------
* startup.sp  channel settling from a supply ramp
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice

* ------------------------------------------------------------------ channel
vdd       vdd     0       pwl(0 0 10u {vdd})
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet=0.5p ileak=1n
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_hi 0
+ hit1 hit2 hit3 hit4 channel

.control
set num_threads=1
save v(vdd) v(xch.sh) v(hit1) v(hit2) v(hit3) v(hit4) v(xch.csa) v(in)
tran 10n 120u

* ------------------------------------------------------------------ final values
meas tran final  avg v(xch.sh)  from=110u to=120u
meas tran rail   avg v(vdd)     from=110u to=120u
meas tran csa_v  avg v(xch.csa) from=110u to=120u
meas tran in_v   avg v(in)      from=110u to=120u

* ------------------------------------------------------------------ last time out of band
* Settled means sh within 2 mV of its final value and every hit low.
let half = rail / 2
let away = (abs(v(xch.sh) - final) gt 2m) or (v(hit1) gt half) or (v(hit2) gt half) or (v(hit3) gt half) or (v(hit4) gt half)
let t = time
let last = 0
let k = 0
while k < length(t)
  if away[k] gt 0
    let last = t[k]
  end
  let k = k + 1
end
let settle_us = 1e6 * last
let n = length(t) - 1
let hits_at_end = (v(hit1)[n] gt half) + (v(hit2)[n] gt half) + (v(hit3)[n] gt half) + (v(hit4)[n] gt half)
print settle_us hits_at_end
.endc
.end
