Clock feedthrough through the bond wires
========================================

The DAC met every row with each supply and ground pin through 1 Ω. A packaged chip reaches each pad through a bond wire, so the step bench now puts 1 nH in series with each pin's 1 Ω. On the design of commit 6dee042, without on-chip decoupling, that bench at tt gave:

.. list-table::
   :header-rows: 1

   * - Column load returned to
     - OUTP read against
     - Clock feedthrough (LSB)
     - Settling (ns)
     - Glitch (pV·s)
     - Time points
   * - the bench's ground, as before
     - the bench's ground
     - 0.625
     - 2.15
     - 1.34
     - 11,695
   * - die-side VSSA
     - die-side VSSA
     - 0.643
     - 2.88
     - 1.49
     - 14,197
   * - die-side VSSA
     - the bench's ground
     - 1.093
     - 31.1
     - 8.94
     - 14,197

The first line reproduces the 0.63 LSB that the design review found. Because the column load is on chip, every bench now returns it to die-side VSSA and reads OUTP − VSSA, and the package step also reads OUTP against the bench's ground and keeps the worse of the two. Read that way, the undecoupled DAC missed the feedthrough row by a factor of two and the settling row by a factor of two, since VSSA still rang half an LSB at the end of the settling window.

Cause
-----

A run that holds 1023 in the package for five cycles, with the die-side rails saved, showed the path. At each update edge the slave latches' outputs (S and SB) glitch by 30 to 50 mV, partly from the bounce of VDDD and VSSD under the clock tree (90 mV peak to peak behind 1 nH) and partly within the slave itself, beyond its rails' bounce. Each latch output drives the gates of the NOR driver on VDDDRV and VSSDRV, about 6 fF a cell, so the glitch charge enters the drivers' pair. That pair has almost no capacitance on the die, and its wires let it jump 4 to 8 mV within 40 ps. The on switches' gates follow VSSDRV, their CS nodes follow the gates against VDDA, and OUTP moves. Capacitance within a pair does not help, because the injected charge is common to VDDDRV and VSSDRV and has to leave through their wires. The VSSA wire also rang near 2.5 GHz with the few picofarads that the die puts on VSSA.

Fix
---

spice/decap.spice holds five damped MIM banks (39,700 µm²) placed between the pairs so that the charge stays on the die. VSSDRV is tied to VDDA, which the CS nodes hang on, so the on gates follow VDDA. VDDD and VSSD each get an equal bank to VDDA, so the digital pair's common mode, which carries the latch glitch, returns on chip while its differential bounce cancels. VDDD to VSSD and VDDDRV to VSSDRV carry the edge charge of each pair. VSSA gets no bank, because every bank to VSSA sent edge charge through the wire against which OUTP is read. Each bank's poly resistor is 2√(L/C) of its two-wire loop, which damps the loop critically.

The hold run at tt tried these arrangements in turn (1023 held, die-side and bench-ground readings in LSB). The rows at 2√(L/C) used the kit's MIM and poly devices as spice/decap.spice has them, the others ideal capacitors and resistors. On the arrangement with resistors near √(L/C) the kit's devices gave the same readings as ideal ones within 0.003 LSB.

.. list-table::
   :header-rows: 1

   * - Banks
     - Die
     - Bench
   * - none
     - 0.638
     - 1.106
   * - VSSDRV to VSSA and VDDDRV to VDDA, 30 pF each
     - 0.383
     - 3.031
   * - within each pair (60, 20 and 20 pF)
     - 0.751
     - 1.012
   * - VDDD to VSSD, 60 pF
     - 0.718
     - 1.085
   * - every pair and VSSD to VSSA (80 pF)
     - 0.968
     - 4.038
   * - VDDD to VSSD, VDDDRV to VSSDRV, VSSDRV to VDDA (80 pF)
     - 0.093
     - 2.232
   * - the same, with VDDD and VSSD each to VDDA (80 pF, 2 to 4 Ω)
     - 0.082
     - 0.442
   * - the same, resistors near √(L/C), drivers' ground bank at 3 Ω
     - 0.083
     - 0.338
   * - the same, drivers' ground bank at 10 Ω
     - 0.131
     - 0.318
   * - resistors at 2√(L/C), drivers' ground bank at 3 Ω
     - 0.098
     - 0.541
   * - resistors at 2√(L/C), drivers' ground bank at 6 Ω
     - 0.120
     - 0.399
   * - resistors at 2√(L/C) on every bank (the design)
     - 0.204
     - 0.249

Damping trades the two readings against each other. A low resistance on the drivers' ground bank holds the on gates closest to VDDA, but it lets the die's common mode ring against the bench through the six wires, which the bench-ground reading sees. With 3 Ω there, the bench-ground reading peaked about 0.19 mV within 150 ps of each rising clock edge. Critical damping on every bank gives the lowest worse-of-two reading of the arrangements tried.

Run cost
--------

The undecoupled package step took 14,197 time points at tt against 2,596 on 1 Ω. With the banks damped near √(L/C) it took 5,281. Three further changes were run on the SEQ-low step at ff_1v98_105, which took 5,531 points there: clock-tree branches of clkbuf_4 in place of clkbuf_8 (5,386), of clkbuf_2 (5,437), and critical damping on every bank (4,942, the design). Most of the points sit within 2 ns of each clock edge, where the latches' and drivers' edges take 40 ps. The plan's 3,500 points for the step is not reached. The SEQ-high step now runs in the same deck after the SEQ-low step, sharing its load and its 0 and 1023 segment, and that deck took 6,744 points at tt, about what the two decks on 1 Ω took together with one more load.
