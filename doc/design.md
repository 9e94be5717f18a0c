# H-bridge class-D stage

The block `hbridge` is the switching output stage of a digital pulse-modulated transmitter on IHP SG13G2 1.2 V
CMOS. It holds two identical push-pull legs, A and B, mirrored about the centre line. Each leg has a PMOS pull-up
switch, an NMOS pull-down switch and two tapered inverter chains, one for each switch gate. Both chains start at
the leg input and have the same odd stage count, so the switch node follows the input. The 25 ohm differential
load and the series resonator are outside the block and belong to the testbench.

The last stage of the pull-up chain has a strong PMOS, so the PMOS switch turns off fast and on slowly. The last
stage of the pull-down chain has a strong NMOS, so the NMOS switch also turns off fast and on slowly. The gap
between the two turn-off and turn-on times is the dead time that keeps both switches of a leg from conducting
together.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INA, INB | input | leg inputs, 0 V or VDDD |
| OUTA, OUTB | output | switch nodes |
| VDDA, VDDB | supply | source of the leg's PMOS switch |
| VDDD | supply | every driver stage, and the n-well of every PMOS including both switches |
| VSSA, VSSB | supply | source of the leg's NMOS switch, with no substrate tap |
| VSS | ground | driver ground and substrate (every ptap) |

VDDA, VDDB, VSSA and VSSB are split per leg so that a testbench can tell switch power from driver power, and are
joined at the package in use. The PMOS switch n-well sits on VDDD. On VDDA its drain-to-well junction would carry
C dV/dt current in the switch supply while the NMOS pulls the node down.

| Level | INA | INB | Conducting switches |
|---|---|---|---|
| +1 | 1 | 0 | PMOS A, NMOS B |
| -1 | 0 | 1 | NMOS A, PMOS B |
| 0 | 0 | 0 | NMOS A, NMOS B |

## Sizing

Every size is in `design/hbridge.toml`. The netlist writer and the layout generator read only that file.

| Parameter | Value | Basis |
|---|---|---|
| NMOS switch width | 400 um per leg, 40 fingers of 10 um | R_on about 1.8 ohm |
| PMOS switch width | 1000 um per leg, 100 fingers of 10 um | R_on about 2.0 ohm |
| Stage count | 3 for both chains | odd, so the node follows the input |
| First stage | 2 um NMOS, P/N ratio 2 | light load on the bench's input source |
| Pull-up taper | 5.50 (derived) | (1000 um / 6 um)^(1/3) |
| Pull-down taper | 4.05 (derived) | (400 um / 6 um)^(1/3) |
| beta_pu | 4 | strong PMOS in the last pull-up stage |
| beta_pd | 0.5 | strong NMOS in the last pull-down stage |
| Gate length | 0.13 um | every device |
| Finger width | at most 10 um | the models' limit, with a gate resistance of a few ohms per switch |

## Hand calculation

The figures below use the budget values of the architecture at tt and 1.2 V (R_on times W of 0.73 ohm mm for the
NMOS and 1.98 ohm mm for the PMOS, 1.45 fF/um of gate capacitance, 0.54 fF/um of off-state node capacitance,
saturation currents of 479 uA/um and 203 uA/um).

**Output power.** Each switch node carries a square wave between 0 and Vdd, so its fundamental has an amplitude of
(2/pi) Vdd, and the differential fundamental across the load is (4/pi) Vdd = 1.528 V. With ideal switches the load
takes 8 Vdd^2 / (pi^2 R) = 46.7 mW (16.7 dBm). The load current flows through the PMOS of one leg and the NMOS of
the other, so the loop resistance is R + R_on,p + R_on,n = 25 + 1.98 + 1.83 = 28.8 ohm. The peak load current is
then 1.528 V / 28.8 ohm = 53 mA and the load power 0.053^2 x 25 / 2 = 35.2 mW (15.5 dBm), which leaves 3.5 dB of
margin on the 12 dBm row for edge losses and the slow corner. At ss_hot (1.08 V, weaker devices) the same sum gives
about 13.8 dBm before edge losses.

**Conduction and capacitance loss.** R / (R + R_on,p + R_on,n) = 87% is the drain efficiency from conduction alone.
The off-state node capacitance is 0.54 fF/um x 1400 um = 0.76 pF per leg. Charged hard at every edge, it costs
C Vdd^2 f = 0.87 mW per leg, so the drain efficiency comes to about 35.2 / (40.6 + 1.7) = 83%.

**Driver loss.** Each leg drives 1400 um of switch gate and about 350 um of chain gate, 1750 um x 1.45 fF/um =
2.5 pF, plus the chain drain capacitance, about 0.3 pF. Both legs take 2 x 2.8 pF x 1.44 V^2 x 800 MHz = 6.5 mW
from VDDD, so the total efficiency is about 35.2 / (42.3 + 6.5) = 72%. The rows ask for 45% and 30%.

**Chains.** The first stage (2 um NMOS and 4 um PMOS) loads the input with about 9 fF. Three stages taper from
6 um to the switch gate: (1000 / 6)^(1/3) = 5.50 for the pull-up chain and (400 / 6)^(1/3) = 4.05 for the pull-down
chain, so the last stages are 182 um and 98 um in all. With beta_pu = 4 the last pull-up stage has a 145 um PMOS,
which pulls the 1.45 pF PMOS gate up with about 29 mA (60 ps for 1.2 V, switch off), and a 36 um NMOS, which pulls
it down with about 17 mA (100 ps, switch on). With beta_pd = 0.5 the last pull-down stage has a 66 um NMOS, which
pulls the 0.58 pF NMOS gate down with about 31 mA (22 ps, switch off), and a 33 um PMOS, which pulls it up with
about 7 mA (100 ps, switch on). The turn-off edges lead the turn-on edges by about 40 ps to 80 ps, which is the
dead time.

**Dead time against stress.** During the dead time the load current charges the node, and at 800 MHz with a
periodic drive the edges fall near the zero of the load current, so the node moves little. The stream drive
switches against up to 0.7 times the peak load current, which is where the dead time is bounded by the
dsm_vds_peak row, and that row waits for the stream bench.

## Layout

The generator `layout/hbridge.py` draws the block with the kit's SG13_dev PCells from the same sizing file. Leg A is
placed on the left and leg B is its mirror image. Every port is labelled on metal in the top cell. ptaps sit on
VSS only, and every n-well is tied to VDDD by ntaps. The switch straps are sized for the peak currents in the
[layout] table of the sizing file by the current densities of the SG13G2 Process Specification, section 2.15.
