* pfd delay trim and arbiter windows

* supplies, reference, clear and wide
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vreg vreg 0 0.44
Vref refsrc 0 pulse(0 {vdd} 0.97n 30p 30p 270p 0.6n)
Xref 0 vdrv refsrc ref_in BUFx2_ASAP7_75t_L
Vfbdiv fbdivsrc 0 pulse(0 {vdd} 1.21n 30p 30p 30p 0.6n)
Xfbdiv 0 vdrv fbdivsrc fbdiv BUFx2_ASAP7_75t_L
Vhi hisrc 0 {vdd}
Xhi 0 vdrv hisrc hi BUFx2_ASAP7_75t_L
Vlo losrc 0 0
Xlo 0 vdrv losrc lo BUFx2_ASAP7_75t_L
Vwide widesrc 0 pwl(0 0 45.15n 0 45.18n {vdd})
Xwide 0 vdrv widesrc wide BUFx2_ASAP7_75t_L

* code bits
* Two reference periods of 0.6 ns a code, changed 0.35 ns after a rising edge and read on the
* second edge: at ss, 105 C a unit's inner node needs more than one period to settle after a
* change. After two periods that settle the latches, the codes run from -64 to +63 through every
* pair that crosses a carry of the binary code, where a step could differ from its neighbours; wide
* rises for the last periods.
Vt0 t0src 0 pwl(0 0 3.15n 0 3.18n {vdd} 4.35n {vdd} 4.38n 0 5.55n 0 5.58n {vdd} 7.95n {vdd} 7.98n
+ 0 9.15n 0 9.18n {vdd} 11.55n {vdd} 11.58n 0 12.75n 0 12.78n {vdd} 15.15n {vdd} 15.18n 0 16.35n 0
+ 16.38n {vdd} 18.75n {vdd} 18.78n 0 19.95n 0 19.98n {vdd} 21.15n {vdd} 21.18n 0 22.35n 0 22.38n
+ {vdd} 23.55n {vdd} 23.58n 0 24.75n 0 24.78n {vdd} 25.95n {vdd} 25.98n 0 27.15n 0 27.18n {vdd}
+ 28.35n {vdd} 28.38n 0 29.55n 0 29.58n {vdd} 31.95n {vdd} 31.98n 0 33.15n 0 33.18n {vdd} 35.55n
+ {vdd} 35.58n 0 36.75n 0 36.78n {vdd} 39.15n {vdd} 39.18n 0 40.35n 0 40.38n {vdd} 42.75n {vdd}
+ 42.78n 0 43.95n 0 43.98n {vdd})
Vt1 t1src 0 pwl(0 0 4.35n 0 4.38n {vdd} 7.95n {vdd} 7.98n 0 10.35n 0 10.38n {vdd} 11.55n {vdd}
+ 11.58n 0 13.95n 0 13.98n {vdd} 15.15n {vdd} 15.18n 0 17.55n 0 17.58n {vdd} 18.75n {vdd} 18.78n 0
+ 21.15n 0 21.18n {vdd} 23.55n {vdd} 23.58n 0 25.95n 0 25.98n {vdd} 28.35n {vdd} 28.38n 0 30.75n 0
+ 30.78n {vdd} 31.95n {vdd} 31.98n 0 34.35n 0 34.38n {vdd} 35.55n {vdd} 35.58n 0 37.95n 0 37.98n
+ {vdd} 39.15n {vdd} 39.18n 0 42.75n 0 42.78n {vdd})
Vt2 t2src 0 pwl(0 0 6.75n 0 6.78n {vdd} 7.95n {vdd} 7.98n 0 10.35n 0 10.38n {vdd} 11.55n {vdd}
+ 11.58n 0 13.95n 0 13.98n {vdd} 15.15n {vdd} 15.18n 0 18.75n 0 18.78n {vdd} 23.55n {vdd} 23.58n 0
+ 28.35n 0 28.38n {vdd} 31.95n {vdd} 31.98n 0 34.35n 0 34.38n {vdd} 35.55n {vdd} 35.58n 0 37.95n 0
+ 37.98n {vdd} 39.15n {vdd} 39.18n 0 41.55n 0 41.58n {vdd})
Vt3 t3src 0 pwl(0 0 6.75n 0 6.78n {vdd} 7.95n {vdd} 7.98n 0 10.35n 0 10.38n {vdd} 11.55n {vdd}
+ 11.58n 0 15.15n 0 15.18n {vdd} 23.55n {vdd} 23.58n 0 31.95n 0 31.98n {vdd} 35.55n {vdd} 35.58n 0
+ 37.95n 0 37.98n {vdd} 39.15n {vdd} 39.18n 0 41.55n 0 41.58n {vdd})
Vt4 t4src 0 pwl(0 0 6.75n 0 6.78n {vdd} 7.95n {vdd} 7.98n 0 11.55n 0 11.58n {vdd} 23.55n {vdd}
+ 23.58n 0 35.55n 0 35.58n {vdd} 39.15n {vdd} 39.18n 0 41.55n 0 41.58n {vdd})
Vt5 t5src 0 pwl(0 0 7.95n 0 7.98n {vdd} 23.55n {vdd} 23.58n 0 39.15n 0 39.18n {vdd})
Vt6 t6src 0 pwl(0 {vdd} 23.55n {vdd} 23.58n 0)
Xt0 0 vdrv t0src trim0 BUFx2_ASAP7_75t_L
Xt1 0 vdrv t1src trim1 BUFx2_ASAP7_75t_L
Xt2 0 vdrv t2src trim2 BUFx2_ASAP7_75t_L
Xt3 0 vdrv t3src trim3 BUFx2_ASAP7_75t_L
Xt4 0 vdrv t4src trim4 BUFx2_ASAP7_75t_L
Xt5 0 vdrv t5src trim5 BUFx2_ASAP7_75t_L
Xt6 0 vdrv t6src trim6 BUFx2_ASAP7_75t_L

* the pfd, loaded as in mdll.sp (1 fF x wire between blocks, 5 fF x wire on the ref route)
* fb_p/fb_n, pre_p/pre_n and the stage-1 taps t1p/t1n take ref_p/ref_n, so both restorers see the same edges; the trim is read
* between each path's own restored and trimmed node.
Xdut vdd 0 vreg ref_in hi lo fbdiv ref_p ref_n ref_p ref_n ref_p ref_n hi wide lo lo lo lo lo
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok pfd
Cref ref_in 0 {5f*wire*cscale}
Cp ref_p 0 {3f*wire*cscale}
Cn ref_n 0 {3f*wire*cscale}
Cup up 0 {1f*wire*cscale}
Cdn dn 0 {1f*wire*cscale}
Csp sel_p 0 {1f*wire*cscale}
Csn sel_n 0 {1f*wire*cscale}

* uic: at ff, -40 C no stepping finds the operating point of the pfd with the kit buffers; the
* first two periods settle every latch before anything is measured
.tran 1p 48.2n uic
.control
set filetype=binary
option method=trap
option abstol=1e-11
run

* trim: delay(ref_r -> ref_t) - delay(fb_r -> fb_t) at each code's rising edge. A failed
* measurement would keep its last value, so each is preset to 1 s and checked afterwards.
* the codes plus 64 (ngspice reads a list of negative numbers as one sum)
compose units values 0 1 2 3 31 32 33 47 48 49 55 56 57 59 60 61 62 63 64 65 66 67 68 69 71 72 73 79 80 81 95 96 97 125 126 127
let codes = units - 64
let half = 0.5*v(vdd)[0]
let dly = vector(36)
let k = 0
while k < 36
  let tk = 2.6n + k*1.2n
  let dref = 1
  let dfb = 1
  meas tran dref trig v(xdut.ref_r) val=$&half rise=1 td=$&tk targ v(xdut.ref_t) val=$&half rise=1 td=$&tk
  meas tran dfb trig v(xdut.fb_r) val=$&half rise=1 td=$&tk targ v(xdut.fb_t) val=$&half rise=1 td=$&tk
  let dly[k] = (dref - dfb)*1e12
  let k = k + 1
end
if vecmax(abs(dly)) > 1000
  echo "error: a trim measurement failed"
end
let rel = dly - dly[18]
let trim_code0_ps = dly[18]
let trim_step_max_ps = 0
let trim_step_min_ps = 1000
let trim_rise_min_ps = 1000
let c = codes[0]
let r = rel[0]
echo "trim_table $&c $&r"
let k = 1
while k < 36
  let c = codes[k]
  let r = rel[k]
  echo "trim_table $&c $&r"
  let d = rel[k] - rel[k - 1]
  if d < trim_rise_min_ps
    let trim_rise_min_ps = d
  end
  if codes[k] - codes[k - 1] eq 1
    if d > trim_step_max_ps
      let trim_step_max_ps = d
    end
    if d < trim_step_min_ps
      let trim_step_min_ps = d
    end
  end
  let k = k + 1
end
let trim_reach_pos_ps = rel[35]
let trim_reach_neg_ps = rel[0]
print trim_code0_ps trim_step_max_ps trim_step_min_ps trim_rise_min_ps trim_reach_pos_ps trim_reach_neg_ps

* arbiter windows: the delay of each window chain, at code 0 (wide low) and in the last periods
* (wide high); early compares fb delayed with ref, late ref delayed with fb
let t0 = 24.2n
let t1 = 46.4n
meas tran window_early_ps trig v(xdut.g_fb) val=$&half rise=1 td=$&t0 targ v(xdut.g_fb_d) val=$&half rise=1 td=$&t0
meas tran window_late_ps trig v(xdut.g_ref) val=$&half rise=1 td=$&t0 targ v(xdut.g_ref_d) val=$&half rise=1 td=$&t0
meas tran window_early_wide_ps trig v(xdut.g_fb) val=$&half rise=1 td=$&t1 targ v(xdut.g_fb_d) val=$&half rise=1 td=$&t1
meas tran window_late_wide_ps trig v(xdut.g_ref) val=$&half rise=1 td=$&t1 targ v(xdut.g_ref_d) val=$&half rise=1 td=$&t1
let window_early_ps = window_early_ps*1e12
let window_late_ps = window_late_ps*1e12
let window_early_wide_ps = window_early_wide_ps*1e12
let window_late_wide_ps = window_late_wide_ps*1e12
print window_early_ps window_late_ps window_early_wide_ps window_late_wide_ps
.endc
.end
