* sarp_phasegen phase sequence after a supply ramp with the clock running

* At ss and -40 C the operating point fails without rshunt. The stack node of
* a NOR or NAND with both series devices off has almost no conductance there.
.options method=gear reltol=1e-4 rshunt=1e12

* Gate load of the switch devices, as in the phase timing bench
.subckt gateload out vddl vssl w=1u
xn vssl out vssl vssl sg13_lv_nmos w={w} l=0.13u
xp vddl out vddl vddl sg13_lv_pmos w={w} l=0.13u
.ends gateload

* supplies, 0 to vdd in 200 ns
vdd vdd 0 pwl(0 0 200n {vdd})
vss vss 0 0
vload vddl 0 pwl(0 0 200n {vdd})

* clock, 50 MHz from t = 0
* The clock driver sits on the same supply, so its swing follows the ramp.
vphase phase 0 pulse(0 1 1n 50p 50p 9.95n 20n)
bclk clksrc 0 v=v(phase)*v(vdd)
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

.csparam vmid={vdd/2}

.control
set num_threads=1
save v(pre) v(pre_b) v(trk) v(trk_b) v(smp) v(rst) v(hld) v(hld_b) v(hold)
tran 5p 305n uic

* Outputs are sampled every 5 ps and compared with half the final supply.
* Each period is a window of sample indices, and a rising or falling step of
* the compared output inside it is an edge.
linearize v(pre) v(pre_b) v(trk) v(trk_b) v(smp) v(rst) v(hld) v(hld_b) v(hold)
let step = 5p
let n = length(time)
let stamp = time[1,n-1]
set outputs = ( pre pre_b trk trk_b smp rst hld hld_b hold )
foreach out $outputs
  let level = v($out) gt $&vmid
  let change = level[1,n-1] - level[0,n-2]
  let up_$out = change gt 0.5
  let down_$out = change lt -0.5
end

* Five periods from the first rising clock edge after the ramp, at 201 ns.
* A period is right when every output switches exactly once each way, in
* the order of the phase timing bench, and each complement within 100 ps.
let first_right = -1
let wrong_after = 0
let period = 0
while period < 5
  let begin = 201n + period*20n
  let middle = begin + 10n
  let first = floor(begin/step)
  let last = floor((begin + 20n)/step) - 1
  let samples = last - first + 1
  let errors = 0
  foreach out $outputs
    let ups = -1
    let downs = -1
    let window = up_{$out}[first,last]
    let ups = mean(window)*samples
    let up_at_$out = mean(window*stamp[first,last])*samples/(ups + 1e-30)
    let window = down_{$out}[first,last]
    let downs = mean(window)*samples
    let down_at_$out = mean(window*stamp[first,last])*samples/(downs + 1e-30)
    if abs(ups - 1) > 0.5
      let errors = errors + 1
    end
    if abs(downs - 1) > 0.5
      let errors = errors + 1
    end
  end

  if errors = 0
    if down_at_hld >= up_at_pre
      let errors = errors + 1
    end
    if down_at_hold >= up_at_pre
      let errors = errors + 1
    end
    if up_at_smp >= up_at_pre
      let errors = errors + 1
    end
    if up_at_rst >= up_at_pre
      let errors = errors + 1
    end
    if down_at_rst <= up_at_trk
      let errors = errors + 1
    end
    if down_at_rst >= down_at_smp
      let errors = errors + 1
    end
    if down_at_pre >= up_at_trk
      let errors = errors + 1
    end
    if up_at_trk >= middle
      let errors = errors + 1
    end
    if down_at_smp <= middle
      let errors = errors + 1
    end
    if down_at_trk <= down_at_smp
      let errors = errors + 1
    end
    if up_at_hld <= down_at_trk
      let errors = errors + 1
    end
    if up_at_hold <= up_at_hld
      let errors = errors + 1
    end
    if abs(up_at_pre - down_at_pre_b) > 100p
      let errors = errors + 1
    end
    if abs(down_at_pre - up_at_pre_b) > 100p
      let errors = errors + 1
    end
    if abs(up_at_trk - down_at_trk_b) > 100p
      let errors = errors + 1
    end
    if abs(down_at_trk - up_at_trk_b) > 100p
      let errors = errors + 1
    end
    if abs(up_at_hld - down_at_hld_b) > 100p
      let errors = errors + 1
    end
    if abs(down_at_hld - up_at_hld_b) > 100p
      let errors = errors + 1
    end
  end

  if errors = 0
    if first_right < 0
      let first_right = period
    end
  else
    echo "period $&period from $&begin s: $&errors checks failed"
    if first_right >= 0
      let wrong_after = wrong_after + 1
    end
  end
  let period = period + 1
end

* startup_periods counts the wrong periods before the first right one.
if first_right < 0
  echo "error: no period after the ramp has the right sequence"
else
  if wrong_after > 0
    echo "error: $&wrong_after periods went wrong after the first right one"
  else
    let startup_periods = first_right
    echo "startup_periods = $&startup_periods"
  end
end
.endc

.end
