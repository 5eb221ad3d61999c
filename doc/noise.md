# Noise

The comparator decides each burst from FB against VREF, so its own noise and the noise of the divider at FB blur the regulation trip and the decisions of the trim search. Both are estimated by ngspice at tt, ss_cold and ff_hot, each at the corner's vreg, and compared with the trim step. ngspice has no periodic noise analysis, so for a clocked circuit such as the comparator it gives only an estimate, taken from .noise at one frozen operating point.

The figures come from `make noise` at commit f9f7bc7 (`runs/noise/`). The comparator is its extracted layout (`signoff extract signoff/cmp.toml cmp`) and the divider is its schematic.

| Corner | VOUT | Integration time | Band | Comparator, input-referred | Divider at FB | Trim step at vreg |
|---|---|---|---|---|---|---|
| tt | 1.50 V | 4.52 ns | 1 Hz to 111 MHz | 328 µV rms | 37 µV rms | 1.60 to 1.97 mV |
| ss_cold | 1.40 V | 11.6 ns | 1 Hz to 43 MHz | 444 µV rms | 34 µV rms | 1.46 to 1.72 mV |
| ff_hot | 1.70 V | 1.67 ns | 1 Hz to 300 MHz | 359 µV rms | 43 µV rms | 1.78 to 2.17 mV |

The trim step is the range over 30 mismatch samples on the extracted core, from *Comparator core layout*, section Checks. The comparator's noise is a fifth of the smallest step at tt and ff_hot and a third at ss_cold. The divider adds about 2% of a step, and in quadrature it changes the total by less than 1%. Referred to VOUT (29/12 of FB), the comparator's noise is about 0.8 mV rms at tt, small against the burst ripple.

## Comparator

The bench holds the core frozen in its evaluation phase. CLK is held at VOUT, both inputs sit at the 0.6 V common mode behind 1 kΩ, the trim code is zero with DONE high, and the outputs load BELOW with 2 fF and FIRE with 10 fF. The bench's own resistors are kept noiseless. The operating point is started from a balanced guess, because the two latched states are solutions too, and it settles where OUTP equals OUTN (0.709 V at tt), which is the trip of the regenerative pair. The script fails if the two outputs or XP and XN differ by more than 1 mV there.

At that point the input pair sits at the edge of triode (XP is 74 mV above the tail at tt and 33 mV at ss_cold), so its transconductance is lower than during most of the integration, and the estimate is likely to be on the high side.

The integration time is taken from a transient of the same bench with 1 mV at the input, from the clock's rising edge at VOUT/2 to the moment when the output common mode has fallen by one threshold of the regenerative PMOS (0.42 V at tt), where regeneration starts. A rectangular window of that length has a noise bandwidth of 1/(2 t_int), which sets the top of the band. The band starts at 1 Hz. Flicker noise below 1 Hz moves the trip as slowly as an offset would.

The output noise of OUTP − OUTN is divided at each frequency by the ac gain from INP at the same point and then integrated over the band. The script checks that this gives the input noise that ngspice reports to within 1%. At the balanced point the latch's loop gain exceeds one, so the gain at low frequency is inverted and small (−1.08 at tt), but signal and noise pass the same loop and their ratio is still the input-referred noise. The white input-referred density is about 31 nV/√Hz at tt, and the part of the band below 1 MHz, where the flicker noise lies, holds less than 5% of the noise power at every corner.

The schematic of the core gives 510 µV rms at tt with a 2.2 ns window (`python3 -m measure.noise --cmp build/xschem/cmp.spice --kind schematic --corners tt` at the same commit), because it lacks the wiring capacitance that slows the integration of the extracted core.

## Divider

ngspice's .noise on the kit's `res_xhigh_po` gives only 0.05% of the thermal noise that the divider must make at FB. The body of the kit's resistor depends on its own voltage, and ngspice gives such a resistor no noise, so only the two contact heads of each segment (about 220 Ω of its 450 kΩ) make noise. The .noise figure (0.8 µV rms at tt) is therefore not used.

The divider, its MIM capacitors and the substrate capacitance of the poly form a passive network at one temperature, so the noise density at FB is 4kT times the real part of the impedance at FB. The script finds that impedance from an ac run with a current probe at FB, checks that it equals the parallel resistance of the two halves from the operating point (3.21 MΩ at tt) to within 5% at 1 Hz, and integrates the density over the comparator's band. The noise lies almost entirely below the divider's 17 kHz corner, so the result is close to kT/C of the 3.0 pF at FB and hardly depends on the band. The switch and the comparator input would add capacitance at FB and lower it slightly, and they are left out.

## Limits of the estimate

The comparator's figure comes from one frozen point of a circuit that never rests there, and it stands for the noise of one decision. It is not a periodic noise analysis. The trim search runs at 1.05 V, where no estimate has been made. The search decides each bit once, so a sample whose offset lies within about one noise sigma of a code boundary can settle one code away from the nearest code.
