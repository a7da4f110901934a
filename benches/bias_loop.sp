bias loop gain, tian probes between each op-amp's output and its clamp gate
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_loops.inc

.control
save v(aout) v(g) v(aoutr) v(gr) v(s) v(vdd) v(reftop) v(rrtn) v(x) i(vi) i(vir) i(vrrtn) i(vidd)

* reference at the operating point
op
let rref = (v(reftop) - v(rrtn)) / i(vrrtn)
let idd = i(vidd) * 1e6
let vgs = v(g) - v(s)
let xop = v(x)
echo "rref_ohm = $&rref"
echo "idd_ua = $&idd"
echo "clamp_vgs = $&vgs"
echo "x_coarse_v = $&xop"

* the replica loop (ratio 0), then the main loop with the reference, fuse 0 at 0.5 and 3 times
* the measured rref and open (5e5 times, so the column sink alone loads the clamp); each loop
* is broken while the other stays closed
set rrefv = $&rref
set vddv = $&v(vdd)
foreach ratio 0 1 0.5 3 5e5
  if $ratio eq 0
    alter @vir[acmag] = 1
    ac dec 40 10k 10g
    set vplot = $curplot
    alter @vir[acmag] = 0
    alter @iir[acmag] = 1
    ac dec 40 10k 10g
    alter @iir[acmag] = 0
    let tv = -{$vplot}.v(aoutr) / {$vplot}.v(gr)
    let ti = i(vir) / (1 - i(vir))
  else
    if $ratio ne 1
      alter vselref = 0
      alter vsel0 = $vddv
      let rfuse = $ratio * $rrefv
      alter rfuse0 = $&rfuse
    end
    alter @vi[acmag] = 1
    ac dec 40 10k 10g
    set vplot = $curplot
    alter @vi[acmag] = 0
    alter @ii[acmag] = 1
    ac dec 40 10k 10g
    alter @ii[acmag] = 0
    let tv = -{$vplot}.v(aout) / {$vplot}.v(g)
    let ti = i(vi) / (1 - i(vi))
  end

  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  meas ac ugf when tdb = 0 fall = 1
  meas ac phase find tph at = ugf
  let pm = 180 + phase
  let ugf_mhz = ugf / 1e6
  if $ratio eq 0
    echo "phase_margin_deg = $&pm"
    echo "replica_ugf_mhz = $&ugf_mhz"
  else
    if $ratio lt 10
      echo "phase_margin_deg = $&pm"
      echo "ugf_mhz = $&ugf_mhz"
    else
      echo "open_phase_margin_deg = $&pm"
      echo "open_ugf_mhz = $&ugf_mhz"
    end
  end
end
.endc
.end
