# Noise estimates

`make noise` extracts the drawn comparator core with `signoff extract signoff/cmp.toml cmp` and runs `python3 -m measure.noise --cmp build/extracted/cmp.spice --kind extracted --table runs/noise/results.md`, one ngspice run at a time, at tt, ss_cold and ff_hot with each corner's vreg. It takes about 40 seconds and is not part of `make check`. The decks, logs and raw files stay in `build/noise/CORNER/`.

`results.md` holds the table and `figures.txt` every figure that the script printed, with the commit of the run on its first line. The figures here were made at commit f9f7bc7. The comparator is its extracted layout and the divider is its schematic. The method and its limits are described in the datasheet section on noise.

| Figure | Meaning |
|---|---|
| `cmp_outp_v`, `cmp_outn_v`, `cmp_xp_v`, `cmp_tail_v` | balanced operating point of the core with the clock held high |
| `cmp_isup_ua` | supply current at that point |
| `cmp_vthp_v` | threshold of the regenerative PMOS at that point |
| `cmp_t_int_ns` | time from the clock edge to the output common mode one PMOS threshold below VOUT |
| `noise_bandwidth_mhz` | 1/(2 t_int), the top of the band |
| `cmp_gain_1mhz` | gain from INP to OUTP − OUTN at 1 MHz |
| `cmp_input_density_nv` | input-referred density at 1 MHz, in nV/√Hz |
| `cmp_output_noise_uv`, `cmp_input_noise_uv` | output and input-referred noise from 1 Hz to the top of the band |
| `vdiv_fb_v`, `vdiv_current_na` | operating point of the divider |
| `vdiv_resistance_mohm` | real part of the impedance at FB at 1 Hz |
| `vdiv_noise_ratio` | .noise density at FB over 4kT Re(Z) at 1 Hz |
| `vdiv_noise_nyquist_uv`, `vdiv_noise_sim_uv` | noise at FB over the same band, from 4kT Re(Z) and from .noise |
