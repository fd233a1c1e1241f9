Nosvel sa_comp input noise at the start of a decision
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/sa_comp.spice
.param vdd=1.8
.options num_threads=1

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK HELD HIGH
Vclk clk 0 {vdd}

* INPUTS
Vinp inp 0 {vdd/2} ac 1
Vinn inn 0 {vdd/2}

* COMPARATOR AT THE START OF EVALUATION
* The pair drains are held at the supply, as just after the precharge releases them, and
* their currents are read through 1 kOhm transresistors. A free operating point with the clock
* high sits at the latch's balance with the pair in triode, which is no instant of a decision.
Xcmp inp inn clk cmp vdd 0 sa_comp
Cload cmp 0 5f
Vfn xcmp.foot_n hold 0
Vfp xcmp.foot_p hold 0
Vhold hold 0 {vdd}
Hsn sn 0 Vfn 1k
Hsp sp 0 Vfp 1k

.control
noise v(sn, sp) vinp dec 10 1k 1G
setplot noise1
let in_density_nv = inoise_spectrum[40] * 1e9
let f_read = frequency[40]
echo "noise_in_nv = $&in_density_nv"
echo "noise_freq_hz = $&f_read"
.endc
.end
