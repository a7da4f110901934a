haifuse open and shorted fuses
* An open fuse (500 Rref, about 1 MOhm) and a shorted one (0.005 Rref, about 10 Ohm) read in
* both orders with the sequencer's slot timing. An open fuse drives X to the rail and a shorted
* one rails the main loop, and neither may reach the replica's XR.
.include $ROOT/benches/fixture_twobit.inc

.control
save v(dout) v(vdd) v(xdut.reftop) v(rrtn) i(vrrtn)
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let half = v(vdd) / 2
set rrefvalue = "$&rref"
set halfvalue = "$&half"
setplot const
destroy all

let errors = 0
let checked = 0
foreach first 500 0.005
  if $first gt 1
    let second = 0.005
  else
    let second = 500
  end
  let ra = $first * $rrefvalue
  let rb = second * $rrefvalue
  alter rfuse0 = $&ra
  alter rfuse1 = $&rb
  tran 0.5n 300n
  meas tran level_a find v(dout) at=148n
  meas tran level_b find v(dout) at=298n
  let wrong = ((level_a gt $halfvalue) ne ($first gt 1)) + ((level_b gt $halfvalue) eq ($first gt 1))
  set wrongvalue = "$&wrong"
  setplot const
  destroy all
  let errors = errors + $wrongvalue
  let checked = checked + 2
end
echo "bits_read = $&checked"
echo "bit_errors = $&errors"
.endc
.end
