# Stream bench

The stream bench drives `hbridge` with a three-level stream at 3.2 GHz, so one bit lasts a quarter of the
800 MHz carrier period. Its deck is `benches/dsm.sp`, which shares the load, resonator and supplies of the periodic
bench (`benches/load.spice`), and `benches/dsm.py` runs it and prints the figures. Signoff runs it once for each
corner on the extracted netlist. You can run it on the schematic with `rimdrive stream --corner tt`.
`rimdrive stream --parts rise_b,rise_a,fall_a,fall_b` (or `benches/dsm.py --parts`) runs only the named parts of
the stream, in file order, and writes them into the run folder's stream.txt with a line that says which parts
were kept; a name that the stream lacks stops the bench. The wire-resistance runs (`make -j wire`) use it to leave
out the modulator segment.

## Levels and inputs

| Level | INA | INB | Conducting switches |
|---|---|---|---|
| +1 | 1 | 0 | PMOS A, NMOS B |
| -1 | 0 | 1 | NMOS A, PMOS B |
| 0 | 0 | 0 | NMOS A, NMOS B |

Each input change is a 20 ps ramp centred on its bit boundary. The first bit starts one bit after the run, and
the run ends one and a half bits after the last bit.

## Sign-off stream

`tests/cases/dsm_signoff.stream` is written by `rimdrive dsm` (`make stream` runs the command line recorded in
its second line again). It holds five parts in this order.

| Part | Pattern | Edge it holds | Bits |
|---|---|---|---|
| rise_b | +1, +1, 0, -1 | hard rise on leg B, 0.88 of the peak load current out of OUTB | 11 settle + 1 measured repeat |
| rise_a | -1, -1, 0, +1 | hard rise on leg A | same |
| fall_a | +1, +1, -1, -1, +1, +1, +1, -1 | hard fall on leg A, 0.76 of the peak into OUTA | 6 settle + 1 measured repeat |
| fall_b | -1, -1, +1, +1, -1, -1, -1, +1 | hard fall on leg B | same |
| modulator | the modulator's stream, 25 MHz envelope, amplitude 1.2, seed 1, after 1024 bits | every kind of edge | 64, all measured |

Every pattern part settles for at least 11 carrier periods of its own, because a part that follows its mirror
must reverse the resonator current. The bench exits non-zero when a part's peak load current in its last repeat
differs from the repeat before by more than 1%, and the reader refuses a part that settles for less.

The modulator is a fourth-order bandpass loop at fs/4, made from the second-order lowpass loop with two delaying
integrators by z^-1 -> -z^-2, so its NTF is (1 + z^-2)^2 and its STF z^-4. `rimdrive dsm --find-limit` prints the
largest stable amplitude of a signal (1.325 for the sign-off envelope, with a state bound of 100), and an
amplitude past it stops with an error that names it.

## Figures

shoot_through_pct, t_sw_ps, vds_peak_v and soa_peak_v have the periodic bench's definitions and are taken over the
measured bits of all five parts, as are the bias moves of a cascode leg. The bench also prints, as supporting
figures, each part's vds_peak and soa_peak, each pattern part's
settled peak load current, drift between its last two repeats and load power over its last repeat, and the load
current at each leg's worst hard rise and hard fall (i_hard_rise_a_ma and so on), read halfway through the edge and
positive where it opposes the edge. For the modulator segment it prints the output power and the drain and total
efficiency. The segment is short, so the energy that the resonator gains or loses over it (p_stored) is counted
as drawn from the switch supplies.

On the ideal three-level source the hard-edge currents, the peak currents and the load powers agree with the sum
over harmonics of the drive within 0.5% (`tests/test_dsm_bench.py`).
