magic
tech sky130A
magscale 1 2
timestamp 1797887620
<< checkpaint >>
rect -630 -630 10111 1138
use lc_nowhere_child  lc_nowhere_child_0
timestamp 1797887620
transform 1 0 81 0 1 137
box -81 -137 9400 371
<< end >>
