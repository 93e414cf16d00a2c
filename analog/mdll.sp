* mdll: the analog top level; the eight blocks and the wire loads between them, no device of its own
.subckt mdll vdd vss ref_in en step preset rst_line rst_count inj_en cp_en wide
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 gain0 gain1 gain2
+ n0 n1 n2 n3 n4 out vctrl vreg fbdiv bb early late ref_ok

Xbias vdd vss ref_in en step nb_cp nb_reg vc_preset bias
Xpfd vdd vss vreg ref_in tc clk_int fbdiv fb_p fb_n pre_p pre_n t1p t1n inj_en wide
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok pfd
Xpump vdd vss vctrl up upb dn dnb nb_cp cp_en gain0 gain1 gain2 pump
Xlf vdd vss vctrl vc_preset preset loop_filter
Xreg vdd vss vctrl vreg nb_reg en regulator
Xring vreg vss ref_p ref_n sel_p sel_n band0 band1 band2 band3 band4 rst_line out_p out_n fb_p fb_n
+ pre_p pre_n t1p t1n ring
Xcnt vdd vss clk_int n0 n1 n2 n3 n4 rst_count tc fbdiv counter
Xobuf vdd vss vreg out_p out_n out clk_int out_buffer

* reference route (kit buffer to the pfd's buffer and the bias cell's switched-capacitor clock)
Cw_ref_in ref_in vss {5f*wire*cscale}
* nets between blocks
Cw_nb_cp nb_cp vss {1f*wire*cscale}
Cw_nb_reg nb_reg vss {1f*wire*cscale}
Cw_vc_preset vc_preset vss {1f*wire*cscale}
Cw_vctrl vctrl vss {1f*wire*cscale}
Cw_vreg vreg vss {1f*wire*cscale}
Cw_ref_p ref_p vss {1f*wire*cscale}
Cw_ref_n ref_n vss {1f*wire*cscale}
Cw_sel_p sel_p vss {1f*wire*cscale}
Cw_sel_n sel_n vss {1f*wire*cscale}
Cw_up up vss {1f*wire*cscale}
Cw_upb upb vss {1f*wire*cscale}
Cw_dn dn vss {1f*wire*cscale}
Cw_dnb dnb vss {1f*wire*cscale}
Cw_out_p out_p vss {1f*wire*cscale}
Cw_out_n out_n vss {1f*wire*cscale}
Cw_fb_p fb_p vss {1f*wire*cscale}
Cw_fb_n fb_n vss {1f*wire*cscale}
Cw_pre_p pre_p vss {1f*wire*cscale}
Cw_pre_n pre_n vss {1f*wire*cscale}
Cw_t1p t1p vss {1f*wire*cscale}
Cw_t1n t1n vss {1f*wire*cscale}
Cw_clk_int clk_int vss {1f*wire*cscale}
Cw_tc tc vss {1f*wire*cscale}
Cw_fbdiv fbdiv vss {1f*wire*cscale}
Cw_out out vss {1f*wire*cscale}
* nets from the logic into the blocks, and the detector's outputs to the logic
Cw_en en vss {1f*wire*cscale}
Cw_step step vss {1f*wire*cscale}
Cw_preset preset vss {1f*wire*cscale}
Cw_rst_line rst_line vss {1f*wire*cscale}
Cw_rst_count rst_count vss {1f*wire*cscale}
Cw_inj_en inj_en vss {1f*wire*cscale}
Cw_cp_en cp_en vss {1f*wire*cscale}
Cw_wide wide vss {1f*wire*cscale}
Cw_band0 band0 vss {1f*wire*cscale}
Cw_band1 band1 vss {1f*wire*cscale}
Cw_band2 band2 vss {1f*wire*cscale}
Cw_band3 band3 vss {1f*wire*cscale}
Cw_band4 band4 vss {1f*wire*cscale}
Cw_trim0 trim0 vss {1f*wire*cscale}
Cw_trim1 trim1 vss {1f*wire*cscale}
Cw_trim2 trim2 vss {1f*wire*cscale}
Cw_trim3 trim3 vss {1f*wire*cscale}
Cw_trim4 trim4 vss {1f*wire*cscale}
Cw_trim5 trim5 vss {1f*wire*cscale}
Cw_trim6 trim6 vss {1f*wire*cscale}
Cw_gain0 gain0 vss {1f*wire*cscale}
Cw_gain1 gain1 vss {1f*wire*cscale}
Cw_gain2 gain2 vss {1f*wire*cscale}
Cw_n0 n0 vss {1f*wire*cscale}
Cw_n1 n1 vss {1f*wire*cscale}
Cw_n2 n2 vss {1f*wire*cscale}
Cw_n3 n3 vss {1f*wire*cscale}
Cw_n4 n4 vss {1f*wire*cscale}
Cw_bb bb vss {1f*wire*cscale}
Cw_early early vss {1f*wire*cscale}
Cw_late late vss {1f*wire*cscale}
Cw_ref_ok ref_ok vss {1f*wire*cscale}
.ends mdll
