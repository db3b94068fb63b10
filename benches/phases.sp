* sarp_phasegen phase timing and supply power at 50 MHz and 100 MHz

* At ss and -40 C the operating point fails without rshunt. The stack node of
* a NOR or NAND with both series devices off has almost no conductance there.
.options method=gear reltol=1e-4 rshunt=1e12

* Gate load of the switch devices, an NMOS and a PMOS of equal width with
* source and drain on their rails, 3.1 fF per um of width at 1.2 V.
.subckt gateload out vddl vssl w=1u
xn vssl out vssl vssl sg13_lv_nmos w={w} l=0.13u
xp vddl out vddl vddl sg13_lv_pmos w={w} l=0.13u
.ends gateload

* supplies
* The loads sit on their own rail so that vdd carries the block's current alone.
vdd vdd 0 {vdd}
vss vss 0 0
vload vddl 0 {vdd}

* clock, 50 ohm source with 50 ps edges, reset to 100 MHz for the second run
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
rclk clksrc clk 50

xdut vdd vss clk pre pre_b trk trk_b smp rst hld hld_b hold sarp_phasegen

* switch gates and wiring
xlpre pre vddl vss gateload w=3.2u
cwpre pre 0 10f
xlpreb pre_b vddl vss gateload w=8u
cwpreb pre_b 0 10f
xltrk trk vddl vss gateload w=6.4u
cwtrk trk 0 10f
xltrkb trk_b vddl vss gateload w=8u
cwtrkb trk_b 0 10f
xlhld hld vddl vss gateload w=9.6u
cwhld hld 0 10f
xlhldb hld_b vddl vss gateload w=3.2u
cwhldb hld_b 0 10f
xlsmp smp vddl vss gateload w=3.2u
cwsmp smp 0 10f
xlrst rst vddl vss gateload w=3.2u
cwrst rst 0 10f
xlhold hold vddl vss gateload w=12.8u
cwhold hold 0 15f

.csparam vsup={vdd}
.csparam vmid={vdd/2}
.csparam vlow={0.2*vdd}
.csparam vhigh={0.8*vdd}

.control
set num_threads=1
save v(clk) v(pre) v(pre_b) v(trk) v(trk_b) v(smp) v(rst) v(hld) v(hld_b) v(hold) i(vdd)

set times = ( hold_f hld_f smp_r rst_r pre_r pre_f trk_r rst_f trk_f smp_f hld_r hold_r preb_f preb_r trkb_f trkb_r hldb_r hldb_f )
set repeats = ( pre_r2 preb_f2 trk_r2 trkb_f2 smp_r2 hld_f2 hldb_r2 hold_f2 )
set outputs = ( pre pre_b trk trk_b smp rst hld hld_b hold )

* The period from the fifth rising clock edge is measured and the power is
* averaged over the three periods before it. The 100 MHz figures carry _100.
foreach rate 50 100
  if $rate = 50
    let period = 20n
    set sfx = ""
  else
    let period = 10n
    set sfx = "_100"
  end
  let width = period/2 - 50p
  let start = 1n + 4*period
  let stop = start + 1.5*period
  let from = start - 3*period
  alter @vclk[pulse] = [ 0 $&vsup 1n 50p 50p $&width $&period ]
  tran 1p $&stop 0 5p
  if $rate = 50
    write phases.raw v(clk) v(pre) v(trk) v(smp) v(rst) v(hld) v(hold)
  end

  * Every time starts at -1, so a measure that finds no event fails the check.
  foreach name $times
    let $name = -1
  end
  meas tran hold_f when v(hold)=$&vmid fall=1 td=$&start > /dev/null
  meas tran hld_f when v(hld)=$&vmid fall=1 td=$&start > /dev/null
  meas tran smp_r when v(smp)=$&vmid rise=1 td=$&start > /dev/null
  meas tran rst_r when v(rst)=$&vmid rise=1 td=$&start > /dev/null
  meas tran rst_f when v(rst)=$&vmid fall=1 td=$&start > /dev/null
  meas tran pre_r when v(pre)=$&vmid rise=1 td=$&start > /dev/null
  meas tran pre_f when v(pre)=$&vmid fall=1 td=$&start > /dev/null
  meas tran trk_r when v(trk)=$&vmid rise=1 td=$&start > /dev/null
  meas tran trk_f when v(trk)=$&vmid fall=1 td=$&start > /dev/null
  meas tran smp_f when v(smp)=$&vmid fall=1 td=$&start > /dev/null
  meas tran hld_r when v(hld)=$&vmid rise=1 td=$&start > /dev/null
  meas tran hold_r when v(hold)=$&vmid rise=1 td=$&start > /dev/null
  meas tran preb_f when v(pre_b)=$&vmid fall=1 td=$&start > /dev/null
  meas tran preb_r when v(pre_b)=$&vmid rise=1 td=$&start > /dev/null
  meas tran trkb_f when v(trk_b)=$&vmid fall=1 td=$&start > /dev/null
  meas tran trkb_r when v(trk_b)=$&vmid rise=1 td=$&start > /dev/null
  meas tran hldb_r when v(hld_b)=$&vmid rise=1 td=$&start > /dev/null
  meas tran hldb_f when v(hld_b)=$&vmid fall=1 td=$&start > /dev/null

  * The next leading edge of each output must belong to the next period, so
  * that no output pulses twice.
  foreach name $repeats
    let $name = -1
  end
  meas tran pre_r2 when v(pre)=$&vmid rise=2 td=$&start > /dev/null
  meas tran preb_f2 when v(pre_b)=$&vmid fall=2 td=$&start > /dev/null
  meas tran trk_r2 when v(trk)=$&vmid rise=2 td=$&start > /dev/null
  meas tran trkb_f2 when v(trk_b)=$&vmid fall=2 td=$&start > /dev/null
  meas tran smp_r2 when v(smp)=$&vmid rise=2 td=$&start > /dev/null
  meas tran hld_f2 when v(hld)=$&vmid fall=2 td=$&start > /dev/null
  meas tran hold_f2 when v(hold)=$&vmid fall=2 td=$&start > /dev/null
  meas tran hldb_r2 when v(hld_b)=$&vmid rise=2 td=$&start > /dev/null

  * 20-80 % edges
  set edges = ( )
  foreach out $outputs
    let r_$out = -1
    let f_$out = -1
    meas tran r_$out trig v($out) val=$&vlow rise=1 td=$&start targ v($out) val=$&vhigh rise=1 td=$&start > /dev/null
    meas tran f_$out trig v($out) val=$&vhigh fall=1 td=$&start targ v($out) val=$&vlow fall=1 td=$&start > /dev/null
    set edges = ( $edges r_$out f_$out )
  end

  let iavg = 0
  meas tran iavg avg i(vdd) from=$&from to=$&start > /dev/null

  let bad = 0
  foreach name $times
    if $name <= start
      echo "error: no event for $name at $rate MHz"
      let bad = bad + 1
    else
      if $name >= start + period
        echo "error: $name is not in the measured period at $rate MHz"
        let bad = bad + 1
      end
    end
  end
  foreach name $repeats
    if $name <= start + period
      echo "error: $name is not in the next period at $rate MHz"
      let bad = bad + 1
    end
  end
  foreach name $edges
    if $name <= 0
      echo "error: no edge for $name at $rate MHz"
      let bad = bad + 1
    end
  end
  if iavg >= 0
    echo "error: no supply current at $rate MHz"
    let bad = bad + 1
  end

  if bad = 0
    let hold_pre_ps = (pre_r - hold_f)*1e12
    let hld_pre_ps = (pre_r - hld_f)*1e12
    let smp_pre_ps = (pre_r - smp_r)*1e12
    let pre_ns = (pre_f - pre_r)*1e9
    let pre_trk_ps = (trk_r - pre_f)*1e12
    let track_ns = (trk_f - trk_r)*1e9
    let lead_ps = (trk_f - smp_f)*1e12
    let trk_hld_ps = (hld_r - trk_f)*1e12
    let hld_hold_ps = (hold_r - hld_r)*1e12
    let rst_pre_ps = (pre_r - rst_r)*1e12
    let rst_trk_ns = (rst_f - trk_r)*1e9
    let rst_smp_ns = (smp_f - rst_f)*1e9
    let hold_ns = (hold_f2 - hold_r)*1e9
    let skews = vector(6)
    let skews[0] = abs(pre_r - preb_f)
    let skews[1] = abs(pre_f - preb_r)
    let skews[2] = abs(trk_r - trkb_f)
    let skews[3] = abs(trk_f - trkb_r)
    let skews[4] = abs(hld_r - hldb_f)
    let skews[5] = abs(hld_f - hldb_r)
    let skew_ps = vecmax(skews)*1e12
    let slowest = 0
    foreach name $edges
      if $name > slowest
        let slowest = $name
      end
    end
    let edge_ps = slowest*1e12
    let power_uw = -iavg*$&vsup*1e6
    echo "hold_pre{$sfx}_ps = $&hold_pre_ps"
    echo "hld_pre{$sfx}_ps = $&hld_pre_ps"
    echo "smp_pre{$sfx}_ps = $&smp_pre_ps"
    echo "pre{$sfx}_ns = $&pre_ns"
    echo "pre_trk{$sfx}_ps = $&pre_trk_ps"
    echo "track{$sfx}_ns = $&track_ns"
    echo "lead{$sfx}_ps = $&lead_ps"
    echo "trk_hld{$sfx}_ps = $&trk_hld_ps"
    echo "hld_hold{$sfx}_ps = $&hld_hold_ps"
    echo "hold{$sfx}_ns = $&hold_ns"
    echo "rst_pre{$sfx}_ps = $&rst_pre_ps"
    echo "rst_trk{$sfx}_ns = $&rst_trk_ns"
    echo "rst_smp{$sfx}_ns = $&rst_smp_ns"
    echo "skew{$sfx}_ps = $&skew_ps"
    echo "edge{$sfx}_ps = $&edge_ps"
    echo "power{$sfx}_uw = $&power_uw"
  else
    echo "error: $&bad measures failed at $rate MHz, no figures printed"
  end
end
.endc

.end
