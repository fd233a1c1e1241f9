Nosvel VGA loop gain of the differential and CMFB loops at every gain and source resistance, and the output CM step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/trim_dac.spice
.include ../ip/bias.spice
.include ../ip/vga_core.spice
.include ../ip/vga_fb.spice
.include ../ip/vcm_ref.spice
.param vdd=1.8
.param istep=5u
* KLU gives the default solver's figures to the printed digits in about 60% of its time.
.options num_threads=1 klu

* SUPPLY
Vdd vdd 0 {vdd}

* VGA THROUGH THE CORE'S PORTS
* Trim at mid-scale. The differential loop and the CM step reach vga_core only through its ports,
* so they run on the extracted core as well. The mixer drives the pins through Rsp and Rsn,
* which the control section steps from 0 to an open input; the gain pins start at 0 dB.
Ib vdd ibias 10u
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp vinp 1m
Rsn sn vinn 1m
Vg0 g0 0 {vdd}
Vg6 g6 0 0
Vg12 g12 0 0
Vg18 g18 0 0
Xcore xpo xno outp outn vcm ibias vdd 0 0 0 0 0 vdd vdd vdd 0 vga_core
Xfb vinp vinn xp xn outp outn g0 g6 g12 g18 0 vdd 0 vga_fb
Xref vdd vcm vdd 0 vcm_ref
Cp outp 0 2p
Cn outn 0 2p

* VGA FROM THE CORE'S CELLS
* The CM loop is broken at the OTA outputs, inside vga_core, so this copy places the cells
* of vga_core one by one. They are not listed cells, so signoff keeps them from the includes
* above even once vga_core is simulated from its layout. Its mixer drives the pins through
* Rsp_cells and Rsn_cells, which step with Rsp and Rsn, and its gain pins share g0 to g18.
Ib_cells vdd cells_ibias 10u
Vsp_cells cells_sp 0 {vdd/2}
Vsn_cells cells_sn 0 {vdd/2}
Rsp_cells cells_sp cells_vinp 1m
Rsn_cells cells_sn cells_vinn 1m
Xbias cells_ibias vdd cells_en_b cells_nb cells_pb cells_pbd vdd 0 bias
Xota cells_xp cells_xn cells_outpo cells_outno cells_o1p cells_o1n cells_vctrl cells_nb cells_pb vdd 0 ota
Xcmfb cells_outp cells_outn cells_vcm cells_vctrl cells_o1p cells_o1n cells_nb cells_pb vdd cells_en_b vdd 0 cmfb
Xdac 0 0 0 0 0 vdd vdd cells_o1p cells_o1n cells_pbd vdd 0 trim_dac
Xfb_cells cells_vinp cells_vinn cells_xp cells_xn cells_outp cells_outn g0 g6 g12 g18 0 vdd 0 vga_fb
Xref_cells vdd cells_vcm vdd 0 vcm_ref
Cp_cells cells_outp 0 2p
Cn_cells cells_outn 0 2p

* The loop has a second, dead state with both outputs at 0 V (startup.sp), so the operating
* point is steered to the working one from outputs and stage-1 outputs near mid-supply.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cells_outp)={vdd/2} v(cells_outn)={vdd/2}
+ v(xp)={vdd/2} v(xn)={vdd/2} v(cells_xp)={vdd/2} v(cells_xn)={vdd/2}
+ v(xcore.o1p)={vdd/2} v(xcore.o1n)={vdd/2} v(cells_o1p)={vdd/2} v(cells_o1n)={vdd/2}

* PROBES
* Tian's method: a series voltage source and a shunt current source at each break.
Vdp xp xpo dc 0 ac 0
Vdn xn xno dc 0 ac 0
Idp 0 xp dc 0 ac 0
Idn 0 xn dc 0 ac 0
* The CM loop is broken at the OTA outputs, because the tail also feeds the output CM back
* through the input CM. A break at vctrl would read that inner loop as a sign error.
Vcp cells_outpo cells_outp dc 0 ac 0
Vcn cells_outno cells_outn dc 0 ac 0
Icp 0 cells_outpo dc 0 ac 0
Icn 0 cells_outno dc 0 ac 0

* CM CURRENT STEP
* Equal currents into both outputs of the port-level copy, from 100 ns.
Istp 0 outp dc 0 pulse(0 {istep} 100n 1n 1n 10u 20u)
Istn 0 outn dc 0 pulse(0 {istep} 100n 1n 1n 10u 20u)

.control
save xp vdp#branch cells_outpo vcp#branch outp outn
* The supply as the source gives it, without an operating point of its own.
let supply = @vdd[dc]
set supply = "$&supply"

* LOOPS
* Every gain at each source resistance: 0 Ohm, the 2.5 kOhm of the input pins, and a mixer
* that is off, in both copies alike. The differential loop (port-level copy) and the CM loop
* (cells copy) share only the supply and the gain pins, which are ideal sources, so each
* pair of sweeps breaks both at once: series sources first, then shunt currents. A set
* prints its worst margin only when every loop in it has a positive low-frequency gain
* above 20 dB: the differential loop at each source resistance, and over all twelve its gain
* margin; the CM loop at 0 Ohm and 2.5 kOhm together, and with the mixer off.
* The sweep starts at 1 kHz, where lf_* is read: the slowest loops, with the mixer off, have
* their dominant pole near 6 kHz (-9 to -11 degrees at 1 kHz, ff_hot). 20 points a decade give
* the margins of 40 points a decade to a few hundredths of a degree.
set gains = ( g0 g6 g12 g18 )
set names = ( low mid open )
set index = 0
set gm_worst = 1000
set gm_valid = 1
set cm_worst = 1000
set cm_valid = 1
set cm_open_worst = 1000
set cm_open_valid = 1
foreach rs 1m 2.5k 1meg
  let index = $index + 1
  set index = "$&index"
  set name = "$names[$index]"
  set worst = 1000
  set valid = 1
  set step = 0
  alter rsp = $rs
  alter rsn = $rs
  alter rsp_cells = $rs
  alter rsn_cells = $rs
  foreach gain $gains
    let step = $step + 1
    set step = "$&step"
    alter vg0 dc = 0
    alter vg6 dc = 0
    alter vg12 dc = 0
    alter vg18 dc = 0
    alter v$gain dc = $supply
    alter vdp ac = 1
    alter vdn ac = -1
    alter vcp ac = 1
    alter vcn ac = 1
    ac dec 20 1k 2G
    let v1 = v(xp)
    let i1 = i(vdp)
    let v3 = v(cells_outpo)
    let i3 = i(vcp)
    alter vdp ac = 0
    alter vdn ac = 0
    alter vcp ac = 0
    alter vcn ac = 0
    alter idp ac = 1
    alter idn ac = -1
    alter icp ac = 1
    alter icn ac = 1
    ac dec 20 1k 2G
    alter idp ac = 0
    alter idn ac = 0
    alter icp ac = 0
    alter icn ac = 0

*   Differential loop
    let td = -1/(1-1/(2*(ac1.i1*v(xp) - ac1.v1*i(vdp)) + ac1.v1 + i(vdp)))
    let tdm = mag(td)
    let tdp = 180/pi*cph(td)
    let td_lf = real(td[0])
    echo "lf_{$name}_{$gain} = $&td_lf"
    if td_lf > 10
      meas ac fc_dm when tdm=1 fall=1
      meas ac ph_dm find tdp at=fc_dm
      let pm_dm = 180 + ph_dm
      let fc_dm_mhz = fc_dm / 1e6
      echo "pm_{$name}_{$gain} = $&pm_dm"
      echo "fc_{$name}_{$gain} = $&fc_dm_mhz"
      if $index = 1
        if $step = 1
          echo "pm_dm_deg = $&pm_dm"
          echo "fc_dm_mhz = $&fc_dm_mhz"
        end
      end
      let previous = $worst
      if pm_dm < previous
        set worst = "$&pm_dm"
      end
*     Gain margin: the largest |T| where the phase lies past -180 degrees, in dB below unity.
*     tdp is continuous from the low-frequency gain, real and positive here, so it starts near
*     0 and -180 is where PM = 180 + phase would be zero. |T| at the first crossing is
*     interpolated in dB, so the figure does not hang on where the points fall, and the
*     points past it are taken too. If the phase stays above -180 up to 2 GHz, |T| at 2 GHz
*     stands in and gm_top_* = 1 says so: a bound that holds while |T| keeps falling.
      let tddb = db(td)
      let past = tdp lt -180
      if vecmax(past) > 0
        meas ac f180 when tdp=-180 fall=1
        meas ac mag180_db find tddb at=f180
        let gm_dm = -mag180_db
        let gm_past = -db(vecmax(tdm * past))
        if gm_past < gm_dm
          let gm_dm = gm_past
        end
        let f180_mhz = f180 / 1e6
        echo "f180_{$name}_{$gain} = $&f180_mhz"
      else
        let gm_dm = -tddb[length(tddb) - 1]
        echo "gm_top_{$name}_{$gain} = 1"
      end
      echo "gm_{$name}_{$gain} = $&gm_dm"
      let previous = $gm_worst
      if gm_dm < previous
        set gm_worst = "$&gm_dm"
      end
    else
      set valid = 0
      set gm_valid = 0
    end

*   CM loop
    let tc = -1/(1-1/(2*(ac1.i3*v(cells_outpo) - ac1.v3*i(vcp)) + ac1.v3 + i(vcp)))
    let tcm = mag(tc)
    let tcp = 180/pi*cph(tc)
    let tc_lf = real(tc[0])
    echo "lf_cm_{$name}_{$gain} = $&tc_lf"
    if tc_lf > 10
      meas ac fc_cm when tcm=1 fall=1
      meas ac ph_cm find tcp at=fc_cm
      let pm_cm = 180 + ph_cm
      let fc_cm_mhz = fc_cm / 1e6
      echo "pm_cm_{$name}_{$gain} = $&pm_cm"
      echo "fc_cm_{$name}_{$gain} = $&fc_cm_mhz"
      if $index = 1
        if $step = 1
          echo "fc_cm_mhz = $&fc_cm_mhz"
        end
      end
      if $index = 3
        let previous = $cm_open_worst
        if pm_cm < previous
          set cm_open_worst = "$&pm_cm"
        end
      else
        let previous = $cm_worst
        if pm_cm < previous
          set cm_worst = "$&pm_cm"
        end
      end
    else
      if $index = 3
        set cm_open_valid = 0
      else
        set cm_valid = 0
      end
    end
    destroy all
  end
  if $valid = 1
    if $index = 2
      echo "pm_dm_2k5_deg = $worst"
    else
      echo "pm_dm_{$name}_deg = $worst"
    end
  end
end
if $gm_valid = 1
  echo "gain_margin_dm_db = $gm_worst"
end
if $cm_valid = 1
  echo "pm_cm_deg = $cm_worst"
end
if $cm_open_valid = 1
  echo "pm_cm_open_deg = $cm_open_worst"
end
alter rsp_cells = 1m
alter rsn_cells = 1m
alter vg0 dc = $supply
alter vg18 dc = 0

* CM STEP
* The output CM jumps at once and the loop pulls it back, so the overshoot is the swing past
* the final value and the 1% band is 1% of the peak deviation, both against that deviation.
* Once from the mixer and once with it off. Steps of at most 1 ns, against a CM crossover of
* 4 to 6 MHz, give the figures of 0.1 ns steps to within 1.4% (the peak, 1% higher at ff_hot
* and ss_hot, 1.4% at sf_cold) in a tenth of the time.
set index = 0
foreach rs 1m 1meg
  let index = $index + 1
  set index = "$&index"
  alter rsp = $rs
  alter rsn = $rs
  tran 1n 1u
  let cm = (v(outp) + v(outn)) / 2
  meas tran cm_after avg cm from=0.8u to=1u
  meas tran cm_top max cm from=100n to=1u
  meas tran t_top max_at cm from=100n to=1u
  meas tran cm_low min cm from=$&t_top to=1u
  let deviation = cm_top - cm_after
  let band = 0.01 * deviation
  let cm_error = abs(cm - cm_after)
  meas tran t_settled when cm_error=$&band cross=last from=100n to=1u
  let cm_step_peak_mv = 1e3 * deviation
  let cm_step_overshoot_pct = 0
  if cm_low < cm_after
    let cm_step_overshoot_pct = 100 * (cm_after - cm_low) / deviation
  end
  let cm_step_settle_ns = 1e9 * (t_settled - 100n)
  if $index = 1
    echo "cm_step_peak_mv = $&cm_step_peak_mv"
    echo "cm_step_overshoot_pct = $&cm_step_overshoot_pct"
    echo "cm_step_settle_ns = $&cm_step_settle_ns"
  else
    echo "cm_step_open_peak_mv = $&cm_step_peak_mv"
    echo "cm_step_open_overshoot_pct = $&cm_step_overshoot_pct"
    echo "cm_step_open_settle_ns = $&cm_step_settle_ns"
  end
  destroy all
end
.endc
.end
