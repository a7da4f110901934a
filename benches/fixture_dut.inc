* read path under test, pins named as in haifuse_top; RrefR returns on the fuse return line
* after the ammeter of Rref's return, so the benches still find Rref from i(vrrtn)
.include $ROOT/spice/haifuse_top.spice
xdut vdd vss vref en rrtn fusereturn fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ selref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 phc phf lat dout haifuse_top
