* Nosvel VGA top level: core, feedback network, common-mode reference and comparator.
* The calibration logic (rtl/vga_cal.sv) drives g_sel, cal, trim, trim_half and cmp_clk from outside.
.subckt vga vinp vinn voutp voutn ibias en g_sel0 g_sel1 g_sel2 g_sel3 cal trim0 trim1 trim2 trim3 trim4 trim5 trim_half cmp_clk cmp vdd vss
Xcore xp xn voutp voutn vcm ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim_half vdd vss vga_core
Xfb vinp vinn xp xn voutp voutn g_sel0 g_sel1 g_sel2 g_sel3 cal vdd vss vga_fb
Xref en vcm vdd vss vcm_ref
Xcmp voutp voutn cmp_clk cmp vdd vss sa_comp
.ends vga
