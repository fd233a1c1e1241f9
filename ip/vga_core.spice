.subckt vga_core inp inn outp outn vcm ibias en trim0 trim1 trim2 trim3 trim4 trim5 trim_half vdd vss
Xbias ibias en en_b nb pb pbd vdd vss bias
Xota inp inn outp outn o1p o1n vctrl nb pb vdd vss ota
Xcmfb outp outn vcm vctrl o1p o1n nb pb en en_b vdd vss cmfb
Xdac trim0 trim1 trim2 trim3 trim4 trim5 trim_half o1p o1n pbd vdd vss trim_dac
.ends vga_core
