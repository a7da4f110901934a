* every leaf block as its schematic; signoff replaces those that a configuration lists
.include $ROOT/spice/haifuse_bias.spice
.include $ROOT/spice/haifuse_clamp.spice
.include $ROOT/spice/haifuse_select.spice
.include $ROOT/spice/haifuse_sense_ctl.spice
.include $ROOT/spice/haifuse_sense.spice
.include $ROOT/spice/haifuse_latch_ctl.spice
.include $ROOT/spice/haifuse_latch.spice
