Micobal trim comparator: error after auto-zero, noise estimate, decision time and current
* Every transient starts from the auto-zero operating point, amplifies a 16 mV input and strobes it,
* then auto-zeroes while the input steps to the test value and strobes again. The first decision's
* memory and kickback therefore reach the second.
.param vcm=0.04 vdif=0 vpre=-16m az0={vdd} cen_on=1 tclk=62.5n t0=20n tedge=0.5n

* supplies
Vbias_supply vddb 0 {vdd}
Vcomp_supply vddc 0 {vdd}

* bias block, its other outputs held at mid-supply
Xbias vddb iblna ibn ibp vlo vcas ibcb pg vddb 0 bias
Viblna iblna 0 {vdd/2}
Vibn ibn 0 {vdd/2}
Vibp ibp 0 {vdd/2}
Vibc ibcb ibc 0

* comparator, loaded by one standard-cell input
Xcomp inp inn az lat cen out ibc vddc 0 comp
Cout out 0 10f

* sense nets, 120 ohm each
Vsa sa 0 dc {vcm+vpre/2} ac 1 pwl(0 {vcm+vpre/2} {t0+8*tclk} {vcm+vpre/2} {t0+8*tclk+1n} {vcm+vdif/2})
Vsb sb 0 dc {vcm-vpre/2} pwl(0 {vcm-vpre/2} {t0+8*tclk} {vcm-vpre/2} {t0+8*tclk+1n} {vcm-vdif/2})
Rsa sa inp 120
Rsb sb inn 120

* phases of the loop at 16 MHz: amplify 4 cycles, strobe 2, idle 2, auto-zero 12, amplify 4, strobe
* Every listed reference gives phases at least this long (the logic counts quarter microseconds and
* CQ rounds up), so the 250 ns of amplification here is the shortest that any setting gives.
Vaz az 0 dc {az0} pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0 {t0+8*tclk} 0 {t0+8*tclk+tedge} {vdd}
+ {t0+20*tclk} {vdd} {t0+20*tclk+tedge} 0)
Vlat lat 0 dc 0 pwl(0 0 {t0+4*tclk} 0 {t0+4*tclk+tedge} {vdd} {t0+6*tclk} {vdd} {t0+6*tclk+tedge} 0
+ {t0+24*tclk} 0 {t0+24*tclk+tedge} {vdd} {t0+26*tclk} {vdd} {t0+26*tclk+tedge} 0)
Vcen cen 0 {cen_on*vdd}

* voltage across C1, for the noise sampled at the end of auto-zero
Bsample sample 0 v = v(xcomp.o1p) - v(xcomp.x2p) - v(xcomp.o1n) + v(xcomp.x2n)

.control
set num_threads=1
* timing, as in the netlist
let tclk = 62.5e-9
let t0 = 20e-9
let tlat = t0 + 24*tclk
let tsample = t0 + 27*tclk
let tstop = tsample + 5e-9
set tlat = $&tlat
set tsample = $&tsample
set tstop = $&tstop
let tbefore = tlat - 1e-9
set tbefore = $&tbefore
let twindow = t0 + 4*tclk
set twindow = $&twindow

* supply of this corner
op
let vsupply = v(vddc)
let vhalf = vsupply/2
set vsupply = $&vsupply
set vhalf = $&vhalf
destroy all

* Error after auto-zero
* For each pairing of common mode and sign of the first input we search the second input for the
* threshold: a probe at zero, probes stepping away from it by doubling from 10 uV until the
* decision turns, then bisection to 2.5 uV or 5% of the threshold. We report the end of the
* bracket farther from zero. Later searches start at the last threshold with steps of 2.5 uV or
* a tenth of it, because memory and common mode move it little.
set residue = 0
set gain_strobe = 1e9
set decision = 0
set current_on = 0
set center = 0
set start = 10e-6
* The low common mode follows a first input below the second and the high one a first input above,
* which halves the run. At tt without mismatch the four pairings gave thresholds within 1.25 uV,
* set by the sign of the first input and not by the common mode.
foreach setting 1 2
  set cm = 0.04
  set pre = -0.016
  if $setting = 2
    set cm = 0.075
    set pre = 0.016
  end
  set lo = 0
  set hi = 0
  set size = $start
  set phase = 0
  while $phase < 3
    set probe = $center
    if $phase = 1
      let p = $center + $direction*$size
      set probe = $&p
    end
    if $phase = 2
      let p = ($lo + $hi)/2
      set probe = $&p
    end
    alterparam vcm = $cm
    alterparam vpre = $pre
    alterparam vdif = $probe
    reset
    save v(out) v(xcomp.lip) v(xcomp.lin)
    tran 10n $tstop 0 20n
    meas tran out_sample find v(out) at=$tsample
    let latch_diff = v(xcomp.lip) - v(xcomp.lin)
    meas tran latch_in find latch_diff at=$tbefore
    set latch_probe = $&latch_in
    set last_probe = $probe
    set high = 2
    if out_sample > 0.8*$vsupply
      set high = 1
    end
    if out_sample < 0.2*$vsupply
      set high = 0
    end
    if $high = 2
      echo "comp: OUT at $&out_sample V is no logic level at the sample"
      quit 1
    end
    destroy all
    if $high = 1
      set hi = $probe
    else
      set lo = $probe
    end
    if $phase = 0
      set first = $high
      set direction = 1
      if $high = 1
        set direction = -1
      end
      set phase = 1
    else
      if $phase = 1
        if $high = $first
          let p = 2*$size
          set size = $&p
          let p = $center + $direction*$size
          if abs(p) > 50e-3
            echo "comp: no threshold within 50 mV"
            quit 1
          end
        else
          set phase = 2
        end
      end
      if $phase = 2
        let width = $hi - $lo
        let edge = abs($lo)
        if abs($hi) > edge
          let edge = abs($hi)
        end
        if width <= 2.5e-6
          set phase = 3
        end
        if width <= 0.05*edge
          set phase = 3
        end
      end
    end
  end
  let edge = abs($lo)
  if abs($hi) > edge
    let edge = abs($hi)
  end
  if edge > $residue
    set residue = $&edge
  end
  let middle = ($lo + $hi)/2
  set center = $&middle
  let step = 0.1*abs(middle)
  if step < 2.5e-6
    let step = 2.5e-6
  end
  set start = $&step
  let middle = 1e6*middle
  let millivolts = 1000*$cm
  set side = pos
  if $pre < 0
    set side = neg
  end
  set millivolts = $&millivolts
  echo "threshold_cm{$millivolts}_after_{$side}_uv = $&middle"

  * a quarter LSB past the bracket, with the first input on the opposite side
  if $pre < 0
    let overdrive = $hi + 145e-6
  else
    let overdrive = $lo - 145e-6
  end
  set overdrive = $&overdrive
  alterparam vdif = $overdrive
  reset
  save v(out) v(lat) v(xcomp.lip) v(xcomp.lin) i(vcomp_supply) i(vibc)
  tran 10n $tstop 0 20n
  meas tran out_sample find v(out) at=$tsample
  meas tran lat_rise when v(lat)=$vhalf rise=2
  if $pre < 0
    if out_sample < 0.8*$vsupply
      echo "comp: no high decision at a quarter LSB above the bracket"
      quit 1
    end
    meas tran out_cross when v(out)=$vhalf rise=last
  else
    if out_sample > 0.2*$vsupply
      echo "comp: no low decision at a quarter LSB below the bracket"
      quit 1
    end
    meas tran out_cross when v(out)=$vhalf fall=last
  end
  let delay = out_cross - lat_rise
  if delay > $decision
    set decision = $&delay
  end
  let latch_diff = v(xcomp.lip) - v(xcomp.lin)
  meas tran latch_in find latch_diff at=$tbefore
  let gain = (latch_in - $latch_probe)/($overdrive - $last_probe)
  if gain < $gain_strobe
    set gain_strobe = $&gain
  end

  * supply current over one whole bit, comparator and IBC
  meas tran supply_avg avg i(vcomp_supply) from=$twindow to=$tlat
  meas tran ibc_avg avg i(vibc) from=$twindow to=$tlat
  let current = ibc_avg - supply_avg
  if current > $current_on
    set current_on = $&current
  end
  destroy all
end

* Current with CEN low, AZ high and LAT low held
alterparam cen_on = 0
alterparam t0 = 10u
reset
save i(vcomp_supply) i(vibc)
tran 10n 1u
meas tran supply_off avg i(vcomp_supply) from=0.5u to=1u
meas tran ibc_off avg i(vibc) from=0.5u to=1u
let current = ibc_off - supply_off
set current_off = $&current
destroy all

* Noise estimate
* ngspice's transient devices make no noise, so the noise is estimated at 85 C from .noise at the
* amplify and auto-zero operating points, referred to the input by gains measured in transient.
alterparam cen_on = 1
alterparam t0 = 20n
alterparam vcm = 0.04
alterparam vpre = 0

* gains at 85 C, from two decisions without the first input's step
let t_end = t0 + 20*tclk - 1e-9
set t_end = $&t_end
foreach probe -100e-6 100e-6
  alterparam vdif = $probe
  reset
  option temp=85
  save v(xcomp.lip) v(xcomp.lin) v(xcomp.o1p) v(xcomp.o1n) v(xcomp.o3p) v(xcomp.o3n)
  tran 10n $tstop 0 20n
  let latch_diff = v(xcomp.lip) - v(xcomp.lin)
  let stage1_diff = v(xcomp.o1p) - v(xcomp.o1n)
  let stage3_diff = v(xcomp.o3p) - v(xcomp.o3n)
  meas tran latch_in find latch_diff at=$tbefore
  meas tran stage1_strobe find stage1_diff at=$tbefore
  meas tran stage1_zeroed find stage1_diff at=$t_end
  meas tran stage3_strobe find stage3_diff at=$tbefore
  meas tran stage3_zeroed find stage3_diff at=$t_end
  let stage1_step = stage1_strobe - stage1_zeroed
  let stage3_step = stage3_strobe - stage3_zeroed
  if $probe < 0
    set latch_low = $&latch_in
    set stage1_low = $&stage1_step
    set stage3_low = $&stage3_step
  else
    set latch_high = $&latch_in
    set stage1_high = $&stage1_step
    set stage3_high = $&stage3_step
  end
  destroy all
end
let strobe = ($latch_high - $latch_low)/200e-6
let stage1 = ($stage1_high - $stage1_low)/200e-6
let stage3 = ($stage3_high - $stage3_low)/200e-6
set strobe = $&strobe
set stage1 = $&stage1
set stage3 = $&stage3

* Holding AZ at 0.2 V leaves the reset switches slightly on, which defines the nodes behind C1,
* C3 and C4 near VSS as in the amplify phase, with their pole below the band that counts.
alterparam vdif = 0
alterparam az0 = 0.2
reset
option temp=85
op
if v(xcomp.amp) < 0.9*$vsupply
  echo "comp: the noise operating point is not in the amplify phase"
  quit 1
end
if abs(v(xcomp.x2p)) > 0.02
  echo "comp: the node behind C1 is off VSS in the noise operating point"
  quit 1
end
if abs(v(xcomp.x4p)) > 0.02
  echo "comp: the node behind C3 is off VSS in the noise operating point"
  quit 1
end
let c1 = @c.xcomp.xc1p.c1[capacitance]
let c3 = @c.xcomp.xc3p.c1[capacitance]
let c4 = @c.xcomp.xc4p.c1[capacitance]
set c1 = $&c1
set c3 = $&c3
set c4 = $&c4
destroy all

* Decision noise at the stage 4 output. The double sampling of the auto-zero (C1 and C4 stored
* 250 ns before the strobe) cancels slow noise, which we model by weighting the spectrum with
* 4 sin^2(pi f 250 ns) up to 1/(6 x 250 ns), where that weight reaches one.
noise v(xcomp.o4p,xcomp.o4n) vsa dec 20 10k 1g
setplot noise1
let f = frequency
let n = length(f)
let low = f lt 667e3
let weight = low*4*sin(pi*f*250e-9)^2 + (1 - low)
let density = weight*onoise_spectrum^2
let area = 0.5*(density[1,n-1] + density[0,n-2])*(f[1,n-1] - f[0,n-2])
let amp_out = sqrt(mean(area)*(n-1))
set amp_out = $&amp_out
destroy all

* the noise across C1 in auto-zero, which the reset switch samples as it opens, with the same weight
alterparam az0 = $vsupply
reset
option temp=85
noise v(sample) vsa dec 20 10k 1g
setplot noise1
let f = frequency
let n = length(f)
let low = f lt 667e3
let weight = low*4*sin(pi*f*250e-9)^2 + (1 - low)
let density = weight*onoise_spectrum^2
let area = 0.5*(density[1,n-1] + density[0,n-2])*(f[1,n-1] - f[0,n-2])
let sample_out = sqrt(mean(area)*(n-1))
set sample_out = $&sample_out
destroy all

* Input-referred, 3 sigma. The decision term is divided by the gain reached at the strobe and the
* sampled term by the stage 1 gain. The sampled term holds part of the reset resistor's own kT/C,
* which ktc counts in full, so the sum errs high.
let kt = 1.380649e-23*(273.15 + 85)
let amp = $amp_out/$strobe
let sample = $sample_out/$stage1
let ktc = sqrt(2*kt/$c1/$stage1^2 + 2*kt/$c3/$stage3^2 + 2*kt/$c4/$strobe^2)
let noise = 3*sqrt(amp^2 + sample^2 + ktc^2)

let residue_uv = 1e6*$residue
let noise_uv = 1e6*noise
let error_uv = residue_uv + noise_uv
let decision_ns = 1e9*$decision
let current_on_ua = 1e6*$current_on
let current_off_ua = 1e6*$current_off
let noise_est_amp_uv = 3e6*amp
let noise_est_sample_uv = 3e6*sample
let noise_est_ktc_uv = 3e6*ktc
let gain_strobe = $gain_strobe
let gain_strobe_85c = $strobe
let gain_stage1_85c = $stage1
echo "residue_uv = $&residue_uv"
echo "noise_uv = $&noise_uv"
echo "error_uv = $&error_uv"
echo "noise_est_amp_uv = $&noise_est_amp_uv"
echo "noise_est_sample_uv = $&noise_est_sample_uv"
echo "noise_est_ktc_uv = $&noise_est_ktc_uv"
echo "gain_strobe = $&gain_strobe"
echo "gain_strobe_85c = $&gain_strobe_85c"
echo "gain_stage1_85c = $&gain_stage1_85c"
echo "decision_ns = $&decision_ns"
echo "current_on_ua = $&current_on_ua"
echo "current_off_ua = $&current_off_ua"
.endc
.end
