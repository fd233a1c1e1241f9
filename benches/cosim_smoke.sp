Smoke test of the vga_cal d_cosim library

.options num_threads=1

* d_cosim opens a relative path against the working directory, so the deck
* runs from the repository root. The path is quoted on the .model line, where
* ngspice keeps its case.
.param vdd = 1.8

* STIMULUS
vclk clk 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 PWL(0 0 200n 0 201n {vdd})
ven en 0 PWL(0 0 1u 0 1.001u {vdd})
vgain1 gain1 0 0
vgain0 gain0 0 {vdd}
vcmp cmp 0 PWL(0 {vdd} 3u {vdd} 3.001u 0)
vtrack track 0 0

* LOGIC
.model to_digital adc_bridge in_low=0.7 in_high=1.1 rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.2e-9 t_fall=0.2e-9
.model cal_logic d_cosim simulation="./build/vga_cal_cosim.so"

a_in [clk rst_n en gain1 gain0 cmp track]
+ [clk_d rst_n_d en_d gain1_d gain0_d cmp_d track_d] to_digital

* The first node of each vector is the most significant bit.
a_cal [track_d cmp_d gain1_d gain0_d en_d rst_n_d clk_d]
+ [trim_half_d done_d cmp_clk_d cal_d g_sel3_d g_sel2_d g_sel1_d g_sel0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_logic

a_out [trim_half_d done_d cmp_clk_d cal_d g_sel3_d g_sel2_d g_sel1_d g_sel0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [trim_half done cmp_clk cal g_sel3 g_sel2 g_sel1 g_sel0
+ trim5 trim4 trim3 trim2 trim1 trim0] to_analog

.control
tran 1n 6.5u

* Settling starts on the third rising clock edge after en, once the
* two-flop synchronizer has passed it.
let t_settle = -1
let t_done = -1
let t_cal_fall = -1
meas tran t_settle when v(clk)=0.9 rise=3 td=1u
meas tran t_done when v(done)=0.9 rise=1
meas tran t_cal_fall when v(cal)=0.9 fall=1
meas tran cmp_clk_after_done max v(cmp_clk) from=6.1u to=6.5u
meas tran cmp_clk_pulses integ v(cmp_clk) from=0 to=6.5u

* A library that fails to load leaves every output at zero, so no figure
* is printed without done.
if t_settle < 0 | t_done < 0 | t_cal_fall < 0
  echo "cosim_smoke: done never rose"
  quit 1
end

let cal_clocks = floor((t_done - t_settle) / 100n + 0.5) + 1
let cmp_clocks = floor(cmp_clk_pulses / (1.8 * 100n) + 0.5)
let done_to_cal_ns = (t_cal_fall - t_done) / 1n

let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($bit) at=6.4u
  let code = code + weight * floor(level / 1.8 + 0.5)
  let weight = weight * 2
end

* A vector named after a node would replace the node's waveform.
meas tran level find v(trim_half) at=6.4u
let half_cell = floor(level / 1.8 + 0.5)

let g_sel = 0
let weight = 1
foreach bit g_sel0 g_sel1 g_sel2 g_sel3
  meas tran level find v($bit) at=6.4u
  let g_sel = g_sel + weight * floor(level / 1.8 + 0.5)
  let weight = weight * 2
end

echo "cal_clocks = $&cal_clocks"
echo "cmp_clocks = $&cmp_clocks"
echo "code = $&code"
echo "trim_half = $&half_cell"
echo "g_sel = $&g_sel"
echo "done_to_cal_ns = $&done_to_cal_ns"
echo "cmp_clk_after_done = $&cmp_clk_after_done"
.endc

.end
