Dark operating point of the receiver core, node voltages, currents and saturation headroom
.include spice/carlimo.spice

* The analog receiver in mission mode: the sequencer's gated outputs sit low
* with TMODE low, so the test controls are tied to 0.
xdut in in in outp outn ibias 0 0 0 0 0 cmp vdd 0 carlimo_core

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibias 50u

* PHOTODIODE
iph cathode anode dc 0
cpd anode cathode 0.5p
rpd anode in 20
vcathode cathode 0 {vdd}

* LOADS
rload outp outn 100
cloadp outp 0 0.1p
cloadn outn 0 0.1p

.control
set num_threads=1
set nodes = ( in outp outn cmp xdut.vbn xdut.vbp xdut.tia_out xdut.dummy_in xdut.dummy_out )
set nodes = ( $nodes xdut.s2d_p xdut.s2d_n xdut.xlim.o1p xdut.xlim.o1n xdut.xlim.o2p xdut.xlim.o2n )
set nodes = ( $nodes xdut.xlim.o3p xdut.xlim.o3n xdut.lim_p xdut.lim_n )
set nodes = ( $nodes xdut.xlim.x1.xa xdut.xlim.x1.xb xdut.xlim.x1.tail1 xdut.xlim.x1.tail2 )
set nodes = ( $nodes xdut.xlim.x2.xa xdut.xlim.x2.xb xdut.xlim.x2.tail1 xdut.xlim.x2.tail2 )
set nodes = ( $nodes xdut.xlim.x3.xa xdut.xlim.x3.xb xdut.xlim.x3.tail1 xdut.xlim.x3.tail2 )
set nodes = ( $nodes xdut.xlim.x4.xa xdut.xlim.x4.xb xdut.xlim.x4.tail1 xdut.xlim.x4.tail2 )
set nodes = ( $nodes xdut.xdrv.pn xdut.xdrv.pp xdut.xdrv.tail1 xdut.xdrv.tail2 )
set nodes = ( $nodes xdut.xdc.fp xdut.xdc.fn xdut.xdc.tail xdut.xdc.da xdut.xdc.db xdut.xdc.ctl )
set nodes = ( $nodes xdut.xdc.limit xdut.xinj.pgate xdut.xinj.ngate xdut.xinj.pgate5 xdut.xinj.ngate5 )
set nodes = ( $nodes xdut.xcmp.tgate xdut.xcmp.stage xdut.xcmp.first )
save $nodes vdd#branch

* CONVERGENCE
* ngspice falls back to a transient operating point when op fails, and that
* point need not be a DC solution. The transient below starts from its own
* operating point, found exactly as op finds it, so a false point shows as
* drift, fastest at the limiter output, where the DC loop's residue is
* amplified. More than 1 mV of drift voids the run.
tran 1n 200n
let drift = 0
foreach node $nodes
  let step = vecmax(abs(v({$node}) - v({$node})[0]))
  if step > drift
    let drift = step
  end
end
let op_drift_uv = 1e6*drift
echo "op_drift_uv = $&op_drift_uv"
if drift > 1e-3
  echo "Error: op did not converge and its point drifts by $&op_drift_uv uV in 200 ns"
  quit 1
end

* DARK OPERATING POINT
op
let worst = 1e9
set worst_device = none

* BIAS
let value = v(xdut.vbn)
echo "bias_vbn_v = $&value"
let value = v(xdut.vbp)
echo "bias_vbp_v = $&value"
let value = 1e6*@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "bias_mn1_id_ua = $&value"

* Every device below must be saturated in mission mode, and each reports its
* V_DS - V_dsat and enters min_headroom_mv. Left out: diode-connected devices
* (bias MN0 and MP0, DC-loop MPA, MPB and MND), the lower halves of the
* stacked DC-loop copies (MOA2, MOB2), the sink's current limit MLIM (in
* triode below 0.8 mA), the enable, hold and pass-gate switches, the off
* copies at the dummy input (MSR, MPEDR), and the injector and comparator,
* which are off.
let value = 1e3*(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
echo "bias_mn1_headroom_mv = $&value"
if value < worst
  let worst = value
  set worst_device = xdut.xbias.xmn1
end

* TIA, MAIN AND DUMMY
let value = v(in)
echo "tia_in_v = $&value"
let value = v(xdut.tia_out)
echo "tia_out_v = $&value"
let value = v(xdut.dummy_in)
echo "dummy_in_v = $&value"
let value = v(xdut.dummy_out)
echo "dummy_out_v = $&value"
foreach tia tia dummy
  let value = 1e3*@m.xdut.x{$tia}.xm1.msky130_fd_pr__nfet_01v8[id]
  echo "{$tia}_m1_id_ma = $&value"
  let value = 1e6*@m.xdut.x{$tia}.xmp.msky130_fd_pr__pfet_01v8[id]
  echo "{$tia}_mp_id_ua = $&value"
  let value = 1e3*(@m.xdut.x{$tia}.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{$tia}.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  echo "{$tia}_m1_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.x{$tia}.xm1
  end
  let value = 1e3*(@m.xdut.x{$tia}.xmp.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.x{$tia}.xmp.msky130_fd_pr__pfet_01v8[vdsat])
  echo "{$tia}_mp_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.x{$tia}.xmp
  end
end

* SINGLE TO DIFFERENTIAL
let value = v(xdut.s2d_p)
echo "s2d_outp_v = $&value"
let value = v(xdut.s2d_n)
echo "s2d_outn_v = $&value"
let value = (v(xdut.s2d_p) + v(xdut.s2d_n))/2
echo "s2d_cm_v = $&value"
foreach dev ma mb
  let value = 1e3*@m.xdut.xs2d.x{$dev}.msky130_fd_pr__nfet_01v8[id]
  echo "s2d_{$dev}_id_ma = $&value"
  let value = 1e3*(@m.xdut.xs2d.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2d.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "s2d_{$dev}_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xs2d.x{$dev}
  end
end

* LIMITER CELLS
foreach cell 1 2 3 4
  let value = v(xdut.xlim.x{$cell}.xa)
  echo "lim{$cell}_xa_v = $&value"
  let value = v(xdut.xlim.x{$cell}.xb)
  echo "lim{$cell}_xb_v = $&value"
  let value = v(xdut.xlim.x{$cell}.tail1)
  echo "lim{$cell}_tail1_v = $&value"
  let value = v(xdut.xlim.x{$cell}.tail2)
  echo "lim{$cell}_tail2_v = $&value"
  foreach dev mt1 mt2
    let value = 1e3*@m.xdut.xlim.x{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8[id]
    echo "lim{$cell}_{$dev}_id_ma = $&value"
  end
  foreach dev m1a m1b m2a m2b
    let value = 1e3*(@m.xdut.xlim.x{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xlim.x{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "lim{$cell}_{$dev}_headroom_mv = $&value"
    if value < worst
      let worst = value
      set worst_device = xdut.xlim.x{$cell}.x{$dev}
    end
  end
  foreach dev mt1 mt2
    let value = 1e3*(@m.xdut.xlim.x{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlim.x{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "lim{$cell}_{$dev}_headroom_mv = $&value"
    if value < worst
      let worst = value
      set worst_device = xdut.xlim.x{$cell}.x{$dev}
    end
  end
end

* Cell outputs, named at the limiter level
let value = v(xdut.xlim.o1p)
echo "lim1_outp_v = $&value"
let value = v(xdut.xlim.o1n)
echo "lim1_outn_v = $&value"
let value = v(xdut.xlim.o2p)
echo "lim2_outp_v = $&value"
let value = v(xdut.xlim.o2n)
echo "lim2_outn_v = $&value"
let value = v(xdut.xlim.o3p)
echo "lim3_outp_v = $&value"
let value = v(xdut.xlim.o3n)
echo "lim3_outn_v = $&value"
let value = v(xdut.lim_p)
echo "lim4_outp_v = $&value"
let value = v(xdut.lim_n)
echo "lim4_outn_v = $&value"

* CML DRIVER
let value = v(xdut.xdrv.pn)
echo "drv_pn_v = $&value"
let value = v(xdut.xdrv.pp)
echo "drv_pp_v = $&value"
let value = v(xdut.xdrv.tail1)
echo "drv_tail1_v = $&value"
let value = v(xdut.xdrv.tail2)
echo "drv_tail2_v = $&value"
let value = v(outp)
echo "drv_outp_v = $&value"
let value = v(outn)
echo "drv_outn_v = $&value"
let value = (v(outp) + v(outn))/2
echo "drv_cm_v = $&value"
let value = 1e3*(v(outp) - v(outn))
echo "drv_offset_mv = $&value"
foreach dev mt1 mt2
  let value = 1e3*@m.xdut.xdrv.x{$dev}.msky130_fd_pr__nfet_01v8[id]
  echo "drv_{$dev}_id_ma = $&value"
end
foreach dev m1 m2 mt1 m3 m4 mt2
  let value = 1e3*(@m.xdut.xdrv.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdrv.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "drv_{$dev}_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xdrv.x{$dev}
  end
end

* DC LOOP
let value = v(xdut.xdc.fp)
echo "dc_fp_v = $&value"
let value = v(xdut.xdc.fn)
echo "dc_fn_v = $&value"
let value = v(xdut.xdc.tail)
echo "dc_tail_v = $&value"
let value = v(xdut.xdc.da)
echo "dc_da_v = $&value"
let value = v(xdut.xdc.db)
echo "dc_db_v = $&value"
let value = v(xdut.xdc.ctl)
echo "dc_ctl_v = $&value"
let value = v(xdut.xdc.limit)
echo "dc_limit_v = $&value"
let value = 1e6*@m.xdut.xdc.xmt.msky130_fd_pr__nfet_01v8[id]
echo "dc_mt_id_ua = $&value"
let value = 1e6*@m.xdut.xdc.xms.msky130_fd_pr__nfet_01v8[id]
echo "dc_ms_id_ua = $&value"
let value = 1e6*@m.xdut.xdc.xmped.msky130_fd_pr__pfet_01v8[id]
echo "dc_mped_id_ua = $&value"
foreach dev ma mb mt mnoc mno ms
  let value = 1e3*(@m.xdut.xdc.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdc.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "dc_{$dev}_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xdc.x{$dev}
  end
end
foreach dev moa1 mob1
  let value = 1e3*(@m.xdut.xdc.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xdc.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "dc_{$dev}_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xdc.x{$dev}
  end
end
let value = 1e3*(@m.xdut.xdc.xmped.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xdc.xmped.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_mped_headroom_mv = $&value"
if value < worst
  let worst = value
  set worst_device = xdut.xdc.xmped
end

* INJECTOR AND COMPARATOR, OFF
let value = v(xdut.xinj.pgate)
echo "inj_pgate_v = $&value"
let value = v(xdut.xinj.pgate5)
echo "inj_pgate5_v = $&value"
let value = v(xdut.xinj.ngate)
echo "inj_ngate_v = $&value"
let value = v(xdut.xinj.ngate5)
echo "inj_ngate5_v = $&value"
let value = 1e9*(@m.xdut.xinj.xms200.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xinj.xms5.msky130_fd_pr__pfet_01v8[id])
echo "inj_source_id_na = $&value"
let value = 1e9*(@m.xdut.xinj.xmk200.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xinj.xmk5.msky130_fd_pr__nfet_01v8[id])
echo "inj_sink_id_na = $&value"
let value = v(xdut.xcmp.tgate)
echo "cmp_tgate_v = $&value"
let value = v(xdut.xcmp.stage)
echo "cmp_stage_v = $&value"
let value = v(xdut.xcmp.first)
echo "cmp_first_v = $&value"
let value = v(cmp)
echo "cmp_out_v = $&value"
let value = 1e9*(@m.xdut.xcmp.xmt.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcmp.xmna.msky130_fd_pr__nfet_01v8[id])
echo "cmp_id_na = $&value"

* SUPPLY AND SUMMARY
let value = -1e3*i(vdd)
echo "supply_ma = $&value"
echo "worst device: $worst_device"
echo "min_headroom_mv = $&worst"
.endc
.end
