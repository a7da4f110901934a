* supply and package
* the IP's pins are vdd and vss; 0 is the board. The aggressor sources sit in series with
* the board supplies and reach the pins through the package RC, so the die sees its edges
* slowed by the package. Parameters: bounce_vdd and bounce_vss (peak to peak at the source),
* bounce_half (half period), bounce_delay. Zero amplitude gives a quiet supply. droop_vdd and
* droop_vss, which each configuration sets, move the die supplies by a DC offset.
vboard vddboard 0 {vdd - droop_vdd}
vaggvdd vddboard vddagg pulse(0 {bounce_vdd} {bounce_delay} 0.5n 0.5n {bounce_half-0.5n} {2*bounce_half})
vidd vddagg vddpkg 0
rpkgvdd vddpkg vdd 0.5
cdievdd vdd vss 200p
vaggvss vssagg 0 pulse({droop_vss} {droop_vss + bounce_vss} {bounce_delay} 0.5n 0.5n {bounce_half-0.5n} {2*bounce_half})
rpkgvss vssagg vss 0.5

* VREF from the bandgap on the same die ground
vbandgap vrefsource vss 0.2
rvref vrefsource vref 10k
