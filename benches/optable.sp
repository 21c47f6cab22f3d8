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

* PROBE REPLICAS
* Every block but the bias, the injector and the comparator is simulated from
* its extracted layout, whose devices are renumbered, so their operating
* points are read from replicas.
.include benches/replicas.spice

* The TIAs' and the buffer's devices sit between the blocks' ports, and each
* drawn finger is its own device, so the replicas are the fingers in parallel.
xrmainm1 xdut.tia_out in 0 replica_n w=7.5 l=0.15 mult=8
xrdummym1 xdut.dummy_out xdut.dummy_in 0 replica_n w=7.5 l=0.15 mult=8
xrmainmp xdut.tia_out xdut.vbp vdd vdd replica_p w=8 l=0.5 mult=50
xrdummymp xdut.dummy_out xdut.vbp vdd vdd replica_p w=8 l=0.5 mult=50
xrsma xdut.s2d_n xdut.dummy_out 0 replica_n w=3.75 l=0.15 mult=8
xrsmb xdut.s2d_p xdut.tia_out 0 replica_n w=3.75 l=0.15 mult=8

* Driver pairs and tails on the driver's labelled inner nets
xrdrvm1 xdut.xdrv.pn xdut.lim_p xdut.xdrv.tail1 replica_n w=5 l=0.35 mult=12
xrdrvm2 xdut.xdrv.pp xdut.lim_n xdut.xdrv.tail1 replica_n w=5 l=0.35 mult=12
xrdrvmt1 xdut.xdrv.tail1 xdut.vbn 0 replica_n w=2 l=0.5 mult=150
xrdrvm3 outn xdut.xdrv.pp xdut.xdrv.tail2 replica_n w=7.5 l=0.15 mult=12
xrdrvm4 outp xdut.xdrv.pn xdut.xdrv.tail2 replica_n w=7.5 l=0.15 mult=12
xrdrvmt2 xdut.xdrv.tail2 xdut.vbn 0 replica_n w=2 l=0.5 mult=600

* Limiter cell k takes its input from stage k-1 and its X nodes and tails are
* the flat nets x<k>_xa, x<k>_xb, x<k>_tail1 and x<k>_tail2 of the layout.
xrl1m1a xdut.xlim.x1_xa xdut.s2d_p xdut.xlim.x1_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl1m1b xdut.xlim.x1_xb xdut.s2d_n xdut.xlim.x1_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl1m2a xdut.lim1_p xdut.xlim.x1_xa xdut.xlim.x1_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl1m2b xdut.lim1_n xdut.xlim.x1_xb xdut.xlim.x1_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl1mt1 xdut.xlim.x1_tail1 xdut.vbn 0 replica_n w=2 l=0.5 mult=60
xrl1mt2 xdut.xlim.x1_tail2 xdut.vbn 0 replica_n w=2 l=0.5 mult=100
xrl2m1a xdut.xlim.x2_xa xdut.lim1_p xdut.xlim.x2_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl2m1b xdut.xlim.x2_xb xdut.lim1_n xdut.xlim.x2_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl2m2a xdut.lim2_p xdut.xlim.x2_xa xdut.xlim.x2_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl2m2b xdut.lim2_n xdut.xlim.x2_xb xdut.xlim.x2_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl2mt1 xdut.xlim.x2_tail1 xdut.vbn 0 replica_n w=2 l=0.5 mult=60
xrl2mt2 xdut.xlim.x2_tail2 xdut.vbn 0 replica_n w=2 l=0.5 mult=100
xrl3m1a xdut.xlim.x3_xa xdut.lim2_p xdut.xlim.x3_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl3m1b xdut.xlim.x3_xb xdut.lim2_n xdut.xlim.x3_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl3m2a xdut.lim3_p xdut.xlim.x3_xa xdut.xlim.x3_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl3m2b xdut.lim3_n xdut.xlim.x3_xb xdut.xlim.x3_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl3mt1 xdut.xlim.x3_tail1 xdut.vbn 0 replica_n w=2 l=0.5 mult=60
xrl3mt2 xdut.xlim.x3_tail2 xdut.vbn 0 replica_n w=2 l=0.5 mult=100
xrl4m1a xdut.xlim.x4_xa xdut.lim3_p xdut.xlim.x4_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl4m1b xdut.xlim.x4_xb xdut.lim3_n xdut.xlim.x4_tail1 replica_nlvt w=12 l=0.15 nf=4
xrl4m2a xdut.lim_p xdut.xlim.x4_xa xdut.xlim.x4_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl4m2b xdut.lim_n xdut.xlim.x4_xb xdut.xlim.x4_tail2 replica_nlvt w=20 l=0.15 nf=4
xrl4mt1 xdut.xlim.x4_tail1 xdut.vbn 0 replica_n w=2 l=0.5 mult=60
xrl4mt2 xdut.xlim.x4_tail2 xdut.vbn 0 replica_n w=2 l=0.5 mult=100

* DC loop devices, the sink's drain on IN
xrdma xdut.xdc.da xdut.xdc.fp xdut.xdc.tail replica_n w=40 l=2 nf=4
xrdmb xdut.xdc.db xdut.xdc.fn xdut.xdc.tail replica_n w=40 l=2 nf=4
xrdmt xdut.xdc.tail xdut.vbn 0 replica_n w=0.5 l=0.9
xrdmnoc xdut.xdc.out xdut.vbn xdut.xdc.nod replica_n w=4 l=1
xrdmno xdut.xdc.nod xdut.xdc.nd 0 replica_n w=8 l=16 nf=2
xrdms in xdut.xdc.ctl xdut.xdc.degen replica_n w=40 l=0.5 nf=4
xrdmoa1 xdut.xdc.out xdut.xdc.da xdut.xdc.pa vdd replica_plvt w=1.19 l=11.3
xrdmob1 xdut.xdc.nd xdut.xdc.db xdut.xdc.pb vdd replica_plvt w=1.19 l=11.3
xrdmped in xdut.xdc.vbp_quiet vdd vdd replica_p w=8 l=0.5 mult=4

.control
set num_threads=1
* The loop's gain makes 0.1 mV on ctl worth tens of millivolts at the output,
* so the operating point is solved to about 10 uV, not to 0.1 %.
option reltol=1e-5
set nodes = ( in outp outn cmp xdut.vbn xdut.vbp xdut.tia_out xdut.dummy_in xdut.dummy_out )
set nodes = ( $nodes xdut.s2d_p xdut.s2d_n xdut.lim1_p xdut.lim1_n xdut.lim2_p xdut.lim2_n )
set nodes = ( $nodes xdut.lim3_p xdut.lim3_n xdut.lim_p xdut.lim_n )
set nodes = ( $nodes xdut.xlim.x1_xa xdut.xlim.x1_xb xdut.xlim.x1_tail1 xdut.xlim.x1_tail2 )
set nodes = ( $nodes xdut.xlim.x2_xa xdut.xlim.x2_xb xdut.xlim.x2_tail1 xdut.xlim.x2_tail2 )
set nodes = ( $nodes xdut.xlim.x3_xa xdut.xlim.x3_xb xdut.xlim.x3_tail1 xdut.xlim.x3_tail2 )
set nodes = ( $nodes xdut.xlim.x4_xa xdut.xlim.x4_xb xdut.xlim.x4_tail1 xdut.xlim.x4_tail2 )
set nodes = ( $nodes xdut.xdrv.pn xdut.xdrv.pp xdut.xdrv.tail1 xdut.xdrv.tail2 )
set nodes = ( $nodes xdut.xdc.fp xdut.xdc.fn xdut.xdc.tail xdut.xdc.da xdut.xdc.db xdut.xdc.ctl xdut.xdc.out )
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
* The main TIA's figures carry the name tia.
foreach inst main dummy
  set tia = $inst
  strcmp other $inst main
  if $other = 0
    set tia = tia
  end
  let value = 1e3*@m.xr{$inst}m1.xm.msky130_fd_pr__nfet_01v8[id]
  echo "{$tia}_m1_id_ma = $&value"
  let value = 1e6*@m.xr{$inst}mp.xm.msky130_fd_pr__pfet_01v8[id]
  echo "{$tia}_mp_id_ua = $&value"
  let value = 1e3*(@m.xr{$inst}m1.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xr{$inst}m1.xm.msky130_fd_pr__nfet_01v8[vdsat])
  echo "{$tia}_m1_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xtia.x{$inst}.xm1
  end
  let value = 1e3*(@m.xr{$inst}mp.xm.msky130_fd_pr__pfet_01v8[vds] - @m.xr{$inst}mp.xm.msky130_fd_pr__pfet_01v8[vdsat])
  echo "{$tia}_mp_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xtia.x{$inst}.xmp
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
  let value = 1e3*@m.xrs{$dev}.xm.msky130_fd_pr__nfet_01v8[id]
  echo "s2d_{$dev}_id_ma = $&value"
  let value = 1e3*(@m.xrs{$dev}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xrs{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat])
  echo "s2d_{$dev}_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xs2d.x{$dev}
  end
end

* LIMITER CELLS
foreach cell 1 2 3 4
  let value = v(xdut.xlim.x{$cell}_xa)
  echo "lim{$cell}_xa_v = $&value"
  let value = v(xdut.xlim.x{$cell}_xb)
  echo "lim{$cell}_xb_v = $&value"
  let value = v(xdut.xlim.x{$cell}_tail1)
  echo "lim{$cell}_tail1_v = $&value"
  let value = v(xdut.xlim.x{$cell}_tail2)
  echo "lim{$cell}_tail2_v = $&value"
  foreach dev mt1 mt2
    let value = 1e3*@m.xrl{$cell}{$dev}.xm.msky130_fd_pr__nfet_01v8[id]
    echo "lim{$cell}_{$dev}_id_ma = $&value"
  end
  foreach dev m1a m1b m2a m2b
    let value = 1e3*(@m.xrl{$cell}{$dev}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrl{$cell}{$dev}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "lim{$cell}_{$dev}_headroom_mv = $&value"
    if value < worst
      let worst = value
      set worst_device = xdut.xlim.x{$cell}.x{$dev}
    end
  end
  foreach dev mt1 mt2
    let value = 1e3*(@m.xrl{$cell}{$dev}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xrl{$cell}{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat])
    echo "lim{$cell}_{$dev}_headroom_mv = $&value"
    if value < worst
      let worst = value
      set worst_device = xdut.xlim.x{$cell}.x{$dev}
    end
  end
end

* Cell outputs
let value = v(xdut.lim1_p)
echo "lim1_outp_v = $&value"
let value = v(xdut.lim1_n)
echo "lim1_outn_v = $&value"
let value = v(xdut.lim2_p)
echo "lim2_outp_v = $&value"
let value = v(xdut.lim2_n)
echo "lim2_outn_v = $&value"
let value = v(xdut.lim3_p)
echo "lim3_outp_v = $&value"
let value = v(xdut.lim3_n)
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
  let value = 1e3*@m.xrdrv{$dev}.xm.msky130_fd_pr__nfet_01v8[id]
  echo "drv_{$dev}_id_ma = $&value"
end
foreach dev m1 m2 mt1 m3 m4 mt2
  let value = 1e3*(@m.xrdrv{$dev}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xrdrv{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat])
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
let value = 1e6*@m.xrdmt.xm.msky130_fd_pr__nfet_01v8[id]
echo "dc_mt_id_ua = $&value"
let value = 1e6*@m.xrdms.xm.msky130_fd_pr__nfet_01v8[id]
echo "dc_ms_id_ua = $&value"
let value = 1e6*@m.xrdmped.xm.msky130_fd_pr__pfet_01v8[id]
echo "dc_mped_id_ua = $&value"
foreach dev ma mb mt mnoc mno ms
  let value = 1e3*(@m.xrd{$dev}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xrd{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat])
  echo "dc_{$dev}_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xdc.x{$dev}
  end
end
foreach dev moa1 mob1
  let value = 1e3*(@m.xrd{$dev}.xm.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xrd{$dev}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "dc_{$dev}_headroom_mv = $&value"
  if value < worst
    let worst = value
    set worst_device = xdut.xdc.x{$dev}
  end
end
let value = 1e3*(@m.xrdmped.xm.msky130_fd_pr__pfet_01v8[vds] - @m.xrdmped.xm.msky130_fd_pr__pfet_01v8[vdsat])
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
