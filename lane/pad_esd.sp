.subckt pad_esd pad vdd vss
* The pad's ESD diodes and pad metal: 200 fF at the output common mode (~1.4 V).
* The kit's ESD diode subcircuits (_esd: the junction with a 1.1 ohm series resistor outside
* it): the plain junction models' 600 uohm inside made a node so stiff that the lane took about
* three times its Newton iterations. _esd scales area by 1.54 inside: area=32.47 draws 50 um2.
* pad to vss: n+ in p-well (anode p-well at vss, cathode at pad), 1.4 V reverse; 50 um2
* (5 x 10 um) each: about 39 fF apiece at 1.4 V, the diode half of the 200 fF
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=32.47 perim=30
* pad to vdd: p+ in n-well (anode at pad, cathode n-well at vdd), 0.4 V reverse
XDP pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=32.47 perim=30
* pad metal to substrate (lumped until extraction): 123 fF, with the diodes' 77 fF at 1.4 V
* (tt) 200 fF; benches/blocks/pad_esd_cv.sp prints C vs bias
CPAD pad vss 123f
.ends pad_esd
