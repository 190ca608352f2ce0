* integration and step guards of the whole-circuit conversion benches (dc, sine, loop)

* Gear integration, because the trapezoidal rule rings on the comparator's regenerating nodes
* and resolved inputs of 30 to 50 mV the wrong way (about one decision in 25 at tt); KLU for the
* sparse solve; device bypass for the blocks that sit still between edges. The charge tolerance
* is ten times the default, so that the quiet stretches of a period take longer steps. A looser
* one, such as 3e-13, lets the bit latch flip between strobes at ss_cold.
.options klu method=gear bypass=1 chgtol=1e-13

* step guards
* Each source copies a comparator node onto a capacitor of its own and loads nothing. The
* truncation check watches that charge, so the strobe and the regeneration are taken in short
* steps. Without them the looser charge tolerance lets the strobe and the whole decision fall
* into one or two steps, and about one period in eight is decided against y2.
Eguard_strobe guard_strobe 0 xdut.strobe 0 1
Cguard_strobe guard_strobe 0 1p
Eguard_latch guard_latch 0 xdut.xcomp.outp xdut.xcomp.outn 1
Cguard_latch guard_latch 0 1p
* The bit latch's own nodes hold a few femtocoulombs, so a step across a clock edge can
* carry q and qb to mid-rail with nothing driving them, and the latch then settles either
* way (a numerical flip at ph1 rising, found in the sine at ss_cold). With this guard whole
* sines lost no period at tt and ff_hot, but one remained at ss_cold, which only reltol = 1e-4
* removed (at three times the points).
Eguard_bit guard_bit 0 xdut.q xdut.qb 1
Cguard_bit guard_bit 0 1p
