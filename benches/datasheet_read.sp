haifuse read waveforms of a marginal bit
* bit A reads 0.5 Rref on column 0, then bit B on column 1 at 1.05 and at 0.95 Rref
.include $ROOT/benches/fixture_twobit.inc

.control
save v(phc) v(phf) v(lat) v(dout) v(xdut.x) v(xdut.xr) v(xdut.reftop) v(rrtn) i(vrrtn)
set wr_singlescale
set wr_vecnames
option numdgt=7

* reference as the loop holds it
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
echo "rref_ohm = $&rref"
set rrefvalue = "$&rref"
let half = 0.5 * $rrefvalue
alter rfuse0 = $&half

* one transient for each side of the threshold, written to read_RATIO.txt
foreach ratio 1.05 0.95
  let searched = $ratio * $rrefvalue
  alter rfuse1 = $&searched
  tran 0.5n 300n
  meas tran dout_v find v(dout) at=298n
  echo "dout_v = $&dout_v"
  wrdata read_{$ratio}.txt v(phc) v(phf) v(lat) v(xdut.x) v(xdut.xr) v(dout)
end
.endc
.end
