* latch decision of one bit under single supply edges around LAT
* The deck sets, in a .control block ahead of this file: fuses, the number of fuses, and
* fuse_ratio, each fuse against Rref; edges, the number of edge positions, and edge_after,
* each edge's start after LAT rises (s, ascending, negative before LAT); reach; gear_first, 1
* where the header integrates by gear. The bit is bit A on column 0, from the operating point
* with the reference selected. Every fuse is read quiet, then for each polarity with the
* supply held at its level before the edge, and then under one edge at each position in
* turn, up to the first edge that begins more than reach after its own run's decision. The
* deck prints capture_ns, and for each run a line '<kind> <fuse> <sign> <after_ns> <lat_ns>
* <decision_ns> <strobe_ns> <input_mv> <dout>', kind being quiet, level or edge: LAT at
* half the die supply, the decision (OA and OB apart by half the die supply) after it, -1
* where none came before the capture, the strobe after LAT, X - XR at the strobe, and DOUT
* at the capture as a fraction of the die supply.

* in the circuit, so that a run continued by snload saves these alone and not every node
.save v(dout) v(lat) v(vdd) v(vss) v(vssagg) v(xdut.x) v(xdut.xr) v(xdut.reset)
.save v(xdut.xlatch.oa) v(xdut.xlatch.ob) v(xdut.reftop) v(rrtn) i(vrrtn)

.control
set amplitude_vdd = 0.1
set amplitude_vss = 0.05
if gear_first
  option method=gear
else
  option method=trap
end

* reference as the loop holds it, quiet
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let supply = v(vdd)
let droop_now = v(vssagg)
set rrefvalue = "$&rref"
set half = "$&supply"
set droopvalue = "$&droop_now"
echo "rref_ohm = $&rref"
setplot const
destroy all
let rref = $rrefvalue
let half = $half / 2
let droop = $droopvalue
let other = 0.5 * rref
let tlat = 125n
let tcapture = 148n
let tstop = 150n
let tbase = 99n
let tshared = tlat + edge_after[0] - 1n
let never = 1u
let transients = 0
let retried = 0
compose signs values 0 1 (-1)
let capture_ns = tcapture * 1e9
echo "capture_ns = $&capture_ns"
if tshared le tbase + 1n
  echo "error: the earliest edge comes before the column is selected"
  quit 1
end

* A series is one polarity (0 quiet, 1 VDD falling while VSS rises, -1 the reverse). Its
* base run goes from time 0 to 1 ns before the column is selected, with the supply at its
* level before the edge, and is saved. Each fuse then continues from it, to the capture when
* quiet, else to 1 ns before the earliest edge, where it is saved again and goes on to the
* capture as the level run, and each edge continues from that second save.
* modes: 0 from time 0, 1 from the base save, 2 from the fuse's save, 3 on from where the
* last run stopped
let series = 0
let fuse = -1
let job = -1
let stage = 0
let first_run = 1
let gear_base = gear_first
let gear_fuse = gear_first
let finished = 0

while finished eq 0
  * what this transient is
  setplot const
  let sign = signs[series]
  let ratio = fuse_ratio[0]
  if fuse ge 0
    let ratio = fuse_ratio[fuse]
  end
  let delay = never
  let after = 0
  let measure = 1
  let save = 0
  let target = tcapture
  if fuse lt 0
    let mode = 0
    let gear_now = gear_first
    let target = tbase
    let save = 1
    let measure = 0
  else
    if job lt 0
      if stage eq 0
        let mode = 1
        let gear_now = gear_base
        if sign ne 0
          let target = tshared
          let save = 2
          let measure = 0
        end
      else
        let mode = 3
      end
    else
      let mode = 2
      let gear_now = gear_fuse
      let after = edge_after[job]
      let delay = tlat + after
    end
  end
  let rsearched = ratio * rref
  set targetvalue = "$&target"
  set basefile = "{$stem}_base$&series"
  set fusefile = "{$stem}_fuse$&fuse"

  * The edge is centred on the quiet supplies, as in the edge search: VDD steps from +50 to
  * -50 mV and VSS from -25 to +25 mV (or the reverse) and holds for 2 us, so the base run
  * already sits at the level before the edge.
  let vddstep = sign * $amplitude_vdd
  let vssstep = sign * $amplitude_vss
  let vddfrom = -vddstep / 2
  let vddto = vddstep / 2
  let vssfrom = droop - vssstep / 2
  let vssto = droop + vssstep / 2

  * The run, once more from time 0 by the other method if its time step collapses, because a
  * continued run keeps the method of its save.
  let from_zero = (mode eq 0)
  let rerun = 0
  let attempt = 0
  while attempt lt 2
    setplot const
    let attempt = attempt + 1
    if from_zero
      if first_run
        let first_run = 0
      else
        remcirc
        destroy all
        source {$stem}.cir
      end
      if gear_now
        option method=gear
      else
        option method=trap
      end
    else
      if mode lt 3
        remcirc
        destroy all
        * snload sources the circuit again and forgets every alter, and it sets the devices up
        * at 27 C before it restores the corner's temperature, so altermod sets them up again
        if mode eq 1
          snload {$stem}.cir {$basefile}.snap
        else
          snload {$stem}.cir {$fusefile}.snap
        end
        set runplot = "$curplot"
        altermod rfuse1 tc1=0
      end
    end
    if (mode lt 3) or rerun
      alter rfuse1 = $&other
      alter rfuse0 = $&rsearched
      alter @vaggvdd[pulse] = [ $&vddfrom $&vddto $&delay 0.5n 0.5n 1.9995u 4u ]
      alter @vaggvss[pulse] = [ $&vssfrom $&vssto $&delay 0.5n 0.5n 1.9995u 4u ]
    end
    delete all
    stop when time > $targetvalue
    if from_zero
      tran 0.5n $&tstop
      set runplot = "$curplot"
    else
      * resume leaves the current plot as it was
      resume
    end
    * a run that stopped short of its end collapsed
    setplot $runplot
    let last = length(time) - 1
    let ended = time[last] gt target
    set endedvalue = "$&ended"
    setplot const
    if $endedvalue
      break
    end
    if rerun
      echo "error: time step collapsed by both methods before $targetvalue"
      quit 1
    end
    * printed before the rerun, so that spice_run.py counts it even if the rerun fails
    let retried = retried + 1
    if gear_now
      echo "retry: time step collapsed before $targetvalue, run again by trap"
    else
      echo "retry: time step collapsed before $targetvalue, run again by gear"
    end
    let from_zero = 1
    let rerun = 1
    let gear_now = 1 - gear_now
  end
  let transients = transients + 1

  * saves
  setplot $runplot
  if save eq 1
    snsave {$basefile}.snap
  end
  if save eq 2
    snsave {$fusefile}.snap
  end

  * LAT, strobe and decision against the die supply, X - XR at the strobe, DOUT at the capture
  if measure
    let die = v(vdd) - v(vss)
    let lathalf = v(lat) - v(vss) - die / 2
    let spread = abs(v(xdut.xlatch.oa) - v(xdut.xlatch.ob)) - die / 2
    let doutfraction = (v(dout) - v(vss)) / die
    let latrise = -1
    let strobe = -1
    let apart = -1
    let xs = -1
    let ds = -1
    let captured = -1e3
    meas tran latrise when lathalf=0 rise=1 td=120n
    meas tran strobe when v(xdut.reset)=$&half fall=1 td=$&tlat
    meas tran apart when spread=0 rise=1 td=$&tlat
    meas tran xs find v(xdut.x) at=strobe
    meas tran ds find v(xdut.xr) at=strobe
    meas tran captured find doutfraction at=$&tcapture
    if (latrise lt tlat - 1n) or (strobe lt tlat) or (xs lt 0) or (ds lt 0) or (captured lt -1e2)
      echo "error: no LAT, strobe, latch input or DOUT in the run of fuse $&fuse, sign $&sign, edge at $&after"
      quit 1
    end
    let lat_ns = latrise * 1e9
    let decided = tcapture
    let decision_ns = -1
    if (apart gt latrise) and (apart lt tcapture)
      let decided = apart
      let decision_ns = (apart - latrise) * 1e9
    end
    let strobe_ns = (strobe - latrise) * 1e9
    let input_mv = (xs - ds) * 1e3
    set decidedvalue = "$&decided"
    set figurevalues = "$&lat_ns $&decision_ns $&strobe_ns $&input_mv $&captured"
  end
  setplot const

  * one line a measured run
  if measure
    let after_ns = after * 1e9
    if job ge 0
      set kind = edge
    else
      if sign eq 0
        set kind = quiet
      else
        set kind = level
      end
    end
    echo "$kind $&fuse $&sign $&after_ns $figurevalues"
  end

  * next transient: the fuses after the base run, the level run after its save, then the edges
  * until one begins more than reach after its own run's decision
  let next_fuse = 0
  if fuse lt 0
    let gear_base = gear_now
    let fuse = 0
    let job = -1
    let stage = 0
  else
    if save eq 2
      let gear_fuse = gear_now
      let stage = 1
    else
      if job lt 0
        if sign eq 0
          let next_fuse = 1
        else
          let job = 0
        end
      else
        if (delay gt $decidedvalue + reach) or (job ge edges - 1)
          let next_fuse = 1
        end
        let job = job + 1
      end
    end
  end
  if next_fuse
    let fuse = fuse + 1
    let job = -1
    let stage = 0
    if fuse ge fuses
      let fuse = -1
      let series = series + 1
      if series ge 3
        let finished = 1
      end
    end
  end
end
setplot const
remcirc
destroy all
echo "transients = $&transients"
echo "retried = $&retried"
.endc
