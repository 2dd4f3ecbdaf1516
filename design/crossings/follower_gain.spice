* Small-signal gain of the pFET source follower up to the top of the ramp
* run.tcl writes the three files: the kit's models of one process, the follower's sizes, and the points and
* input sweep to run.
.include corner.spice
.include sizes.spice
.include points.spice

vsupply vdd 0 1.8
vin in 0 0.028

* Follower with its well at VDD, on a pFET current source
xfollower 0 in out vdd sky130_fd_pr__pfet_01v8 w={follower_w} l={follower_l} nf={follower_fingers}
xbias out gate vdd vdd sky130_fd_pr__pfet_01v8 w={bias_w} l={bias_l} nf={bias_fingers}

* Bias gate from a diode-connected copy
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w={bias_w} l={bias_l} nf={bias_fingers}
ireference gate 0 {bias_current}

.control
foreach celsius $temperatures
  foreach supply $supplies
    option temp=$celsius
    alter vsupply $supply
    dc vin $first $last $step
    let gain = deriv(v(out))
    let final = length(gain) - 1
    let top = gain[final]
    let outtop = v(out)[final]
    let least = vecmin(gain)
    * input at the least gain
    let index = 0
    let where = 0
    while index <= final
      if gain[index] eq least
        let where = v(in)[index]
      end
      let index = index + 1
    end
    echo RESULT $celsius $supply $&top $&least $&where $&outtop
  end
end
.endc
.end
