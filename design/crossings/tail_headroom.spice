* Voltage left for the comparator's tail source behind the pFET followers
.include corner.spice

vdd vdd 0 1.8
vin in 0 0.016

* First set: follower at 0.5 uA, pair at 1 uA a side, tail mirrored at 2 uA
ifollow vdd out 0.5u
xfollow 0 in out vdd sky130_fd_pr__pfet_01v8 w=100 l=1
* Pair drains held where the folding current sources would hold them
bdrain drain 0 v = v(vdd) - 0.2
xpaira drain out tail 0 sky130_fd_pr__nfet_01v8 w=8 l=2
xpairb drain out tail 0 sky130_fd_pr__nfet_01v8 w=8 l=2
vsense tail tailsource 0
xtail tailsource bias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2

* Tail bias shared by both sets, and a tail copy with room to spare for the current ratio
iref vdd bias 2u
xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2
vfree free 0 0.5
xtailfree free bias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2

* Deep set: follower four times deeper in subthreshold, pair at four times the density
ifollowdeep vdd outdeep 0.5u
xfollowdeep 0 in outdeep vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5
xpairdeepa drain outdeep taildeep 0 sky130_fd_pr__nfet_01v8 w=4 l=4
xpairdeepb drain outdeep taildeep 0 sky130_fd_pr__nfet_01v8 w=4 l=4
vsensedeep taildeep tailsourcedeep 0
xtaildeep tailsourcedeep bias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2

.control
foreach celsius -40 27 125
  foreach supply 1.62 1.98
    option temp=$celsius
    alter vdd $supply
    dc vin 0.016 0.060 0.001
    foreach point 0 24 44
      let atin = v(in)[$point]
      let atout = v(out)[$point]
      let attail = v(tail)[$point]
      let atratio = i(vsense)[$point] / (-i(vfree)[$point])
      let atoutdeep = v(outdeep)[$point]
      let attaildeep = v(taildeep)[$point]
      let atratiodeep = i(vsensedeep)[$point] / (-i(vfree)[$point])
      echo RESULT main $celsius $supply $&atin $&atout $&attail $&atratio
      echo RESULT deep $celsius $supply $&atin $&atoutdeep $&attaildeep $&atratiodeep
    end
  end
end
.endc
.end
