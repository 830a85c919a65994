* ----------------------------------------------------------------------------
* trim_load.sp  trim codes loaded through the configuration register
* ----------------------------------------------------------------------------
* The quantizer of offset.sp, with its trims driven by the configuration
* register in Icarus. The trip points are taken on one vshift ramp at the
* reset code 16 and on a second ramp after a frame with four codes has been
* shifted in and loaded.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/quantizer.spice
.param code1=31 code2=0 code3=21 code4=10

* The trim LSB at sh, the mean of the four comparators' end-to-end slopes in
* the trim_sweep bench at tt (1.463 mV, commit 778557d).
.param lsb_mv=1.463
.csparam code1={code1}
.csparam code2={code2}
.csparam code3={code3}
.csparam code4={code4}
.csparam lsb_mv={lsb_mv}

* ------------------------------------------------------------------ comparators
* Two ramps of 2 mV/us, the first at code 16 and the second after the load.
vshift    sh_cmp  sh      pwl(0 0 20u 0 170u -0.3 175u 0 200u 0 350u -0.3)
xcmp1     vdd 0 th1 sh_cmp hit1 ib_cmp trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ comparator
xcmp2     vdd 0 th2 sh_cmp hit2 ib_cmp trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ comparator
xcmp3     vdd 0 th3 sh_cmp hit3 ib_cmp trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ comparator
xcmp4     vdd 0 th4 sh_cmp hit4 ib_cmp trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ comparator

* ------------------------------------------------------------------ tester
* The clock runs only around the load, which keeps the ramps' time steps
* long. rst_n falls at 0.1 us, because d_cosim passes no edge at time zero
* and the register's clocks are gated off. The frame goes most significant
* bit first, one bit a cycle, changing halfway between rising clock edges,
* with cfg_load asserted for the cycle after the last bit.
.param t0=185u period=10n
.param frame={code4 * 32768 + code3 * 1024 + code2 * 32 + code1}
.func bit_of(value, index) {floor(floor(value + 0.5) / pow(2, index))
+ - 2 * floor(floor(value + 0.5) / pow(2, index + 1))}
vclk      clk     0       pulse(0 {vdd} {t0 - 20*period} 0.5n 0.5n 4.5n {period} 50)
vreset    rst_n   0       pwl(0 0 10n {vdd} 100n {vdd} 110n 0 1u 0 1.01u {vdd})
vshift_en shift   0       pwl(0 0 {t0 - period/2} 0 {t0 - period/2 + 1n} {vdd}
+ {t0 + 20.5*period} {vdd} {t0 + 20.5*period + 1n} 0)
vload     load    0       pwl(0 0 {t0 + 20.5*period} 0 {t0 + 20.5*period + 1n} {vdd}
+ {t0 + 21.5*period} {vdd} {t0 + 21.5*period + 1n} 0)
vdata     data    0       pwl(0 0 {t0 - period/2} 0
+ {t0 - 0.5*period + 1n} {vdd * bit_of(frame, 20)} {t0 + 0.5*period} {vdd * bit_of(frame, 20)}
+ {t0 + 0.5*period + 1n} {vdd * bit_of(frame, 19)} {t0 + 1.5*period} {vdd * bit_of(frame, 19)}
+ {t0 + 1.5*period + 1n} {vdd * bit_of(frame, 18)} {t0 + 2.5*period} {vdd * bit_of(frame, 18)}
+ {t0 + 2.5*period + 1n} {vdd * bit_of(frame, 17)} {t0 + 3.5*period} {vdd * bit_of(frame, 17)}
+ {t0 + 3.5*period + 1n} {vdd * bit_of(frame, 16)} {t0 + 4.5*period} {vdd * bit_of(frame, 16)}
+ {t0 + 4.5*period + 1n} {vdd * bit_of(frame, 15)} {t0 + 5.5*period} {vdd * bit_of(frame, 15)}
+ {t0 + 5.5*period + 1n} {vdd * bit_of(frame, 14)} {t0 + 6.5*period} {vdd * bit_of(frame, 14)}
+ {t0 + 6.5*period + 1n} {vdd * bit_of(frame, 13)} {t0 + 7.5*period} {vdd * bit_of(frame, 13)}
+ {t0 + 7.5*period + 1n} {vdd * bit_of(frame, 12)} {t0 + 8.5*period} {vdd * bit_of(frame, 12)}
+ {t0 + 8.5*period + 1n} {vdd * bit_of(frame, 11)} {t0 + 9.5*period} {vdd * bit_of(frame, 11)}
+ {t0 + 9.5*period + 1n} {vdd * bit_of(frame, 10)} {t0 + 10.5*period} {vdd * bit_of(frame, 10)}
+ {t0 + 10.5*period + 1n} {vdd * bit_of(frame, 9)} {t0 + 11.5*period} {vdd * bit_of(frame, 9)}
+ {t0 + 11.5*period + 1n} {vdd * bit_of(frame, 8)} {t0 + 12.5*period} {vdd * bit_of(frame, 8)}
+ {t0 + 12.5*period + 1n} {vdd * bit_of(frame, 7)} {t0 + 13.5*period} {vdd * bit_of(frame, 7)}
+ {t0 + 13.5*period + 1n} {vdd * bit_of(frame, 6)} {t0 + 14.5*period} {vdd * bit_of(frame, 6)}
+ {t0 + 14.5*period + 1n} {vdd * bit_of(frame, 5)} {t0 + 15.5*period} {vdd * bit_of(frame, 5)}
+ {t0 + 15.5*period + 1n} {vdd * bit_of(frame, 4)} {t0 + 16.5*period} {vdd * bit_of(frame, 4)}
+ {t0 + 16.5*period + 1n} {vdd * bit_of(frame, 3)} {t0 + 17.5*period} {vdd * bit_of(frame, 3)}
+ {t0 + 17.5*period + 1n} {vdd * bit_of(frame, 2)} {t0 + 18.5*period} {vdd * bit_of(frame, 2)}
+ {t0 + 18.5*period + 1n} {vdd * bit_of(frame, 1)} {t0 + 19.5*period} {vdd * bit_of(frame, 1)}
+ {t0 + 19.5*period + 1n} {vdd * bit_of(frame, 0)} {t0 + 20.5*period} {vdd * bit_of(frame, 0)}
+ {t0 + 20.5*period + 1n} 0)

* ------------------------------------------------------------------ register
* Ports follow the Verilog order, each vector most significant bit first.
* Keep sim_args on one line with simulation="ivlng" and starting with $ROOT,
* because signoff swaps that path for a link in its run folder. Run `make
* build` first.
bhalf     half    0       v = 0.5 * v(vdd) + 10m
ain       [%vd(clk half) %vd(rst_n half) %vd(data half) %vd(shift half) %vd(load half)]
+         [dclk drst ddata dshift dload] register_in
.model register_in adc_bridge in_low=0 in_high=0
aconfig   [dclk drst ddata dshift dload]
+         [dout dt1_4 dt1_3 dt1_2 dt1_1 dt1_0 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0
+          dt3_4 dt3_3 dt3_2 dt3_1 dt3_0 dt4_4 dt4_3 dt4_2 dt4_1 dt4_0 dfast] register
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/luzbin_config.vvp"]
atrim     [dt1_4 dt1_3 dt1_2 dt1_1 dt1_0 dt2_4 dt2_3 dt2_2 dt2_1 dt2_0
+          dt3_4 dt3_3 dt3_2 dt3_1 dt3_0 dt4_4 dt4_3 dt4_2 dt4_1 dt4_0]
+         [q1_4 q1_3 q1_2 q1_1 q1_0 q2_4 q2_3 q2_2 q2_1 q2_0
+          q3_4 q3_3 q3_2 q3_1 q3_0 q4_4 q4_3 q4_2 q4_1 q4_0] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd}
xpins
+ q1_0 q1_1 q1_2 q1_3 q1_4 q2_0 q2_1 q2_2 q2_3 q2_4
+ q3_0 q3_1 q3_2 q3_3 q3_4 q4_0 q4_1 q4_2 q4_3 q4_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_pins

* ------------------------------------------------------------------ hit
isens     in      0       dc 0

.control
set num_threads=1

* ------------------------------------------------------------------ trip points
* Every measure starts from a sentinel, because a failed measure keeps the
* value it had. Any sentinel left over ends the run with an error.
save hit1 hit2 hit3 hit4 sh sh_cmp vdd trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
tran 50n 350u 0 200n
let half_supply = 0.5*v(vdd)[0]
let shift = v(sh_cmp) - v(sh)
let loaded1 = v(trim1_0) + 2*v(trim1_1) + 4*v(trim1_2) + 8*v(trim1_3) + 16*v(trim1_4)
let loaded2 = v(trim2_0) + 2*v(trim2_1) + 4*v(trim2_2) + 8*v(trim2_3) + 16*v(trim2_4)
let loaded3 = v(trim3_0) + 2*v(trim3_1) + 4*v(trim3_2) + 8*v(trim3_3) + 16*v(trim3_4)
let loaded4 = v(trim4_0) + 2*v(trim4_1) + 4*v(trim4_2) + 8*v(trim4_3) + 16*v(trim4_4)
let before = vector(4)
let after = vector(4)
let code = vector(4)
let expected = vector(4)
let expected[0] = $&code1
let expected[1] = $&code2
let expected[2] = $&code3
let expected[3] = $&code4
let index = 0
while index lt 4
  let start = 1e9
  let moved = 1e9
  let bits = 1e9
  let comparator = index + 1
  if index eq 0
    meas tran start find shift when v(hit1)=half_supply rise=1 td=15u
    meas tran moved find shift when v(hit1)=half_supply rise=1 td=195u
    meas tran bits find loaded1 at=190u
  end
  if index eq 1
    meas tran start find shift when v(hit2)=half_supply rise=1 td=15u
    meas tran moved find shift when v(hit2)=half_supply rise=1 td=195u
    meas tran bits find loaded2 at=190u
  end
  if index eq 2
    meas tran start find shift when v(hit3)=half_supply rise=1 td=15u
    meas tran moved find shift when v(hit3)=half_supply rise=1 td=195u
    meas tran bits find loaded3 at=190u
  end
  if index eq 3
    meas tran start find shift when v(hit4)=half_supply rise=1 td=15u
    meas tran moved find shift when v(hit4)=half_supply rise=1 td=195u
    meas tran bits find loaded4 at=190u
  end
  if (start > 1e8) | (moved > 1e8) | (bits > 1e8)
    echo "Error: a measure of comparator $&comparator failed"
    quit 1
  end
  let before[index] = -1000*start
  let after[index] = -1000*moved
  let code_here = bits/v(vdd)[0]
  let before_here = -1000*start
  let after_here = -1000*moved
  let moved_lsb = (after_here - before_here)/$&lsb_mv
  let code[index] = code_here
  echo "comparator $&comparator: code $&code_here, trip $&before_here mV at code 16 and $&after_here mV loaded, moved $&moved_lsb LSB"
  let index = index + 1
end

* ------------------------------------------------------------------ figures
let moved_lsb = (after - before)/$&lsb_mv
let error_lsb = abs(moved_lsb - (expected - 16))
let code_error = abs(code - expected)
let load_error_lsb = vecmax(error_lsb)
let loaded_code_error = vecmax(code_error)
print load_error_lsb
print loaded_code_error
.endc
.end
