haifuse column settling
* switch-over from the reference to a 0.95 Rref fuse on column 0, closed by the bias cell
* LAT stays low, so the memory and the hold keep X as they do up to the strobe, and the
* settled value is read at the end of the slot without the latch's decision in it.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=1.9k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_cells.inc
.include $ROOT/benches/fixture_dut.inc

* first bit with the sequencer's slot timing, through its source resistance
ven enin vss {vdd}
ren enin en 1k
vselref selrefin vss pwl(0 {vdd} 100n {vdd} 100.5n 0)
rselref selrefin selref 1k
vsel0 sel0in vss pwl(0 0 100n 0 100.5n {vdd})
rsel0 sel0in sel0 1k
vphc phcin vss pwl(0 {vdd} 50n {vdd} 50.5n 0)
rphc phcin phc 1k
vphf phfin vss pwl(0 0 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0)
rphf phfin phf 1k
rlat lat vss 1k
rsel1 sel1 vss 1k
.include $ROOT/benches/fixture_idle.inc

.control
save v(xdut.sns) v(selref) v(vdd) v(xdut.reftop) v(rrtn) i(vrrtn)

* reference as the loop holds it
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let rfuse = 0.95 * rref
let supply = v(vdd)
set supplyvalue = "$&supply"
alter rfuse0 = $&rfuse
echo "rref_ohm = $&rref"

* to the end of the slot after the switch-over's
tran 0.1n 150n 0 0.1n
let half = $supplyvalue / 2
let tswitch = -1
let final = -1
let tleave = -1
let dip = -1
meas tran tswitch when v(selref)=$&half fall=1
meas tran final avg v(xdut.sns) from=148n to=150n
let deviation = abs(v(xdut.sns) - final)
meas tran tleave when deviation=0.2m cross=last from=$&tswitch to=150n
meas tran dip max deviation from=$&tswitch to=150n
meas tran atlat find deviation at=125n
meas tran snslat find v(xdut.sns) at=125n

* a measure that found no event prints no settling time, so the row fails
if (tswitch gt 0) and (final gt 0) and (tleave gt 0) and (dip ge 0)
  let settle_ns = (tleave - tswitch) * 1e9
  let dip_mv = dip * 1e3
  let at_lat_uv = atlat * 1e6
  echo "sns_final_v = $&final"
  echo "sns_dip_mv = $&dip_mv"
  echo "sns_at_lat_uv = $&at_lat_uv"
  let at_lat_signed_uv = (snslat - final) * 1e6
  echo "sns_at_lat_signed_uv = $&at_lat_signed_uv"
  echo "settle_ns = $&settle_ns"
else
  echo "column settling: a measure found no event"
end
.endc
.end
