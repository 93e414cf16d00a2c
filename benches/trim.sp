* pfd delay trim and arbiter windows

* The pfd alone with vreg at 0.44 V. The reference enters through a kit buffer; fb_p/fb_n and
* pre_p/pre_n take ref_p/ref_n, so both restorers see the same edges and the trim is read between
* each path's own restored and trimmed node. One reference period of 0.5 ns per code; fbdiv clears
* the detector after each rising edge and the falling edge opens the next slot. The codes run
* from -64 to +63 (two's complement) through every pair that crosses a carry of the binary code,
* so each step that could differ from its neighbours is measured. Five more periods with wide
* high give the wide windows.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vreg vreg 0 0.44
Vref refsrc 0 pulse(0 {vdd} 0.97n 30p 30p 220p 0.5n)
Xref 0 vdrv refsrc ref_in BUFx2_ASAP7_75t_L
Vfbdiv fbdivsrc 0 pulse(0 {vdd} 1.07n 30p 30p 70p 0.5n)
Xfbdiv 0 vdrv fbdivsrc fbdiv BUFx2_ASAP7_75t_L
Vhi hisrc 0 {vdd}
Xhi 0 vdrv hisrc hi BUFx2_ASAP7_75t_L
Vlo losrc 0 0
Xlo 0 vdrv losrc lo BUFx2_ASAP7_75t_L
Vwide widesrc 0 pwl(0 0 18.62n 0 18.65n {vdd})
Xwide 0 vdrv widesrc wide BUFx2_ASAP7_75t_L

* code bits, changed 0.12 ns after each rising edge (the code lines settle for 0.38 ns)
Vt0 t0src 0 pwl(0 0 1.12n 0 1.15n {vdd} 1.62n {vdd} 1.65n 0 2.12n 0 2.15n {vdd} 3.12n {vdd} 3.15n
+ 0 3.62n 0 3.65n {vdd} 4.62n {vdd} 4.65n 0 5.12n 0 5.15n {vdd} 6.12n {vdd} 6.15n 0 6.62n 0 6.65n
+ {vdd} 7.62n {vdd} 7.65n 0 8.12n 0 8.15n {vdd} 8.62n {vdd} 8.65n 0 9.12n 0 9.15n {vdd} 9.62n
+ {vdd} 9.65n 0 10.12n 0 10.15n {vdd} 10.62n {vdd} 10.65n 0 11.12n 0 11.15n {vdd} 11.62n {vdd}
+ 11.65n 0 12.12n 0 12.15n {vdd} 13.12n {vdd} 13.15n 0 13.62n 0 13.65n {vdd} 14.62n {vdd} 14.65n 0
+ 15.12n 0 15.15n {vdd} 16.12n {vdd} 16.15n 0 16.62n 0 16.65n {vdd} 17.62n {vdd} 17.65n 0 18.12n 0
+ 18.15n {vdd})
Vt1 t1src 0 pwl(0 0 1.62n 0 1.65n {vdd} 3.12n {vdd} 3.15n 0 4.12n 0 4.15n {vdd} 4.62n {vdd} 4.65n
+ 0 5.62n 0 5.65n {vdd} 6.12n {vdd} 6.15n 0 7.12n 0 7.15n {vdd} 7.62n {vdd} 7.65n 0 8.62n 0 8.65n
+ {vdd} 9.62n {vdd} 9.65n 0 10.62n 0 10.65n {vdd} 11.62n {vdd} 11.65n 0 12.62n 0 12.65n {vdd}
+ 13.12n {vdd} 13.15n 0 14.12n 0 14.15n {vdd} 14.62n {vdd} 14.65n 0 15.62n 0 15.65n {vdd} 16.12n
+ {vdd} 16.15n 0 17.62n 0 17.65n {vdd})
Vt2 t2src 0 pwl(0 0 2.62n 0 2.65n {vdd} 3.12n {vdd} 3.15n 0 4.12n 0 4.15n {vdd} 4.62n {vdd} 4.65n
+ 0 5.62n 0 5.65n {vdd} 6.12n {vdd} 6.15n 0 7.62n 0 7.65n {vdd} 9.62n {vdd} 9.65n 0 11.62n 0
+ 11.65n {vdd} 13.12n {vdd} 13.15n 0 14.12n 0 14.15n {vdd} 14.62n {vdd} 14.65n 0 15.62n 0 15.65n
+ {vdd} 16.12n {vdd} 16.15n 0 17.12n 0 17.15n {vdd})
Vt3 t3src 0 pwl(0 0 2.62n 0 2.65n {vdd} 3.12n {vdd} 3.15n 0 4.12n 0 4.15n {vdd} 4.62n {vdd} 4.65n
+ 0 6.12n 0 6.15n {vdd} 9.62n {vdd} 9.65n 0 13.12n 0 13.15n {vdd} 14.62n {vdd} 14.65n 0 15.62n 0
+ 15.65n {vdd} 16.12n {vdd} 16.15n 0 17.12n 0 17.15n {vdd})
Vt4 t4src 0 pwl(0 0 2.62n 0 2.65n {vdd} 3.12n {vdd} 3.15n 0 4.62n 0 4.65n {vdd} 9.62n {vdd} 9.65n
+ 0 14.62n 0 14.65n {vdd} 16.12n {vdd} 16.15n 0 17.12n 0 17.15n {vdd})
Vt5 t5src 0 pwl(0 0 3.12n 0 3.15n {vdd} 9.62n {vdd} 9.65n 0 16.12n 0 16.15n {vdd})
Vt6 t6src 0 pwl(0 {vdd} 9.62n {vdd} 9.65n 0)
Xt0 0 vdrv t0src trim0 BUFx2_ASAP7_75t_L
Xt1 0 vdrv t1src trim1 BUFx2_ASAP7_75t_L
Xt2 0 vdrv t2src trim2 BUFx2_ASAP7_75t_L
Xt3 0 vdrv t3src trim3 BUFx2_ASAP7_75t_L
Xt4 0 vdrv t4src trim4 BUFx2_ASAP7_75t_L
Xt5 0 vdrv t5src trim5 BUFx2_ASAP7_75t_L
Xt6 0 vdrv t6src trim6 BUFx2_ASAP7_75t_L

* the pfd, loaded as in mdll.sp (1 fF x wire between blocks, 5 fF x wire on the ref route)
Xdut vdd 0 vreg ref_in hi lo fbdiv ref_p ref_n ref_p ref_n hi wide lo lo lo lo lo
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok pfd
Cref ref_in 0 {5f*wire*cscale}
Cp ref_p 0 {3f*wire*cscale}
Cn ref_n 0 {3f*wire*cscale}
Cup up 0 {1f*wire*cscale}
Cdn dn 0 {1f*wire*cscale}
Csp sel_p 0 {1f*wire*cscale}
Csn sel_n 0 {1f*wire*cscale}

* rshunt 1e11 ohm on every node (10 pA at 1 V): without it the operating point at ff, -40 C fails
* in the kit buffers' extracted networks
.option rshunt=1e11
.tran 1p 21.5n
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
  let tk = 0.8n + k*0.5n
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
let t0 = 9.8n
let t1 = 20.3n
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
