* transmission gate, nfet gate on the phase and pfet gate on its complement
* Low-threshold devices, because a standard pair at mid-rail is near 50 kohm at ss_cold
* (w 4 and 8, 1.71 V, -40 C) and 2 kohm with these. The lvt pfet is 0.35 um at least.
.subckt tgate a b on onb vdd vss wn=2 wp=4
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate
