# Input and mid-rail switches

azohold samples each input through a bootstrapped NMOS switch (bootswitch) onto the bottom plate of its 4 pF sampling capacitor. The gate of the switch rides about 0.9 vdd above the input during track, so its resistance hardly changes with the signal. The plain transmission gate (tgswitch) is kept only as the reference for the comparison with a conventional sampler. The mid-rail transmission gate (passgate) is used for the two flip switches and the output reset switch.

## Bootstrapped input switch (bootswitch)

In hold (p1 low) XMBG holds the bottom plate of the 0.8 pF boost capacitor at vss, and XMCH charges its top plate to vdd. The gate of XMCH is the boosted gate itself, so XMCH is on in hold and sits at VGS = 0 in track. The boosted gate is held at the bottom plate through XMPR and XMPD, and XMXP keeps XMT off.

In track (p1 high) XMXN pulls the gate of XMT down to the bottom plate, XMT joins the top plate to the gate, and XMB joins the bottom plate to the input. The capacitor then sits across gate and source of the main switch XMS. What is left of its resistance change comes from the body effect, which is mostly linear in the input and cancels between the two sides.

Two parts of the circuit are less common and matter for reliability.

At track start the gate is first lifted from the supply, through XMPU and the long-channel XMPR, to about vdd - 0.2 V. XMXN is weak on purpose, so XMT opens only after that. If XMT opens first, the gate draws its first charge from the capacitor while XMB is still off, the bottom plate dips 0.4 V below vss and the p1-driven devices on it see about 1.7 V.

At the hold edge the gate follows the falling top plate through XMT, and the rest of its charge is drained through XMPR and XMPD into the bottom plate rather than into vss. Because the plate falls together with the gate, no device on this path sees more than the gate-to-plate voltage, which stays near vdd.

The circuit relies on p1 and p1b being close complements. p1b must switch within about 40 ps of p1 at both edges. With 30 ps of skew either way the worst terminal voltage at 1.32 V is 1.38 V, and with 50 ps it is 1.41 V.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in | input | input, driven through about 200 ohm |
| out | output | bottom plate of the sampling capacitor |
| p1, p1b | input | track phase and its complement from clkgen, 0.1 to 0.3 ns edges |

A transient check of the switch alone was run outside the sign-off benches, with the input at 0.41 V and 1.01 V (common mode 50 mV high), ideal clocks with 0.1 and 0.3 ns edges and a 5 ps time step. At 1.32 V supply, at ff_hot and at ss_cold, no device saw more than 1.36 V between any two of gate, source and drain. Every device whose terminals sit at vss and vdd in steady state sees 1.32 V there, so the 1.30 V design target cannot be met at that supply. Driven by clkgen itself with estimated loads, the worst was 1.37 V. After p1 falls, the gate drops below in + 0.3 V within 0.95 ns at ss_cold and ss_hot, and within 0.62 ns at ff_hot. The boost circuit draws about 1 uW from vdd at 5 MHz.

## Transmission gates

The tgswitch has an NMOS of the same size as XMS on p1 and a PMOS twice as wide on p1b, with the bulks on vss and vdd.

The passgate has to pass mid-rail at ss_cold (1.08 V, -40 C), where the NMOS and PMOS thresholds near 0.6 V add up to about 1 V. Its worst resistance is therefore near 0.6 V and not at the rails. The NMOS threshold at ss_cold falls from 0.56 V at 0.13 um to 0.42 V at 0.5 um, and 0.4 um gives the most conductance per gate area. The PMOS threshold moves only from 0.61 V to 0.52 V, so the PMOS stays short. Meeting 300 ohm at ss_cold takes 40 um and 100 um, which costs about 0.33 to 0.46 pF on the signal nodes when on, about 75 fF on each side when off, and 180 fF on `on` and 210 fF on `onb`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| a, b | inout | switched nodes, 0.2 to 0.9 V |
| on, onb | input | on when `on` is high and `onb` is low |

## Results

benches/ronsweep.sp runs 36 clock periods of 200 ns. The input steps by 20 mV from 0.20 V to 0.90 V early in each hold, and all three switches are read 5 ns before the end of the following track, with each output held 10 mV below the input. A single input ramp through one track would read the bootswitch 1 to 2 ohm low at 0.9 V, because the gate pre-charge at track start depends on the input at that moment.

The predicted HD3 of an input switch comes from the even part of its resistance change. With Ron(v) read on one side, dR = (Ron(0.3 V) + Ron(0.9 V)) / 2 - Ron(0.6 V) and HD3 = 20 log10(w Cs |dR| / 4), with w = 2 pi 2.3828 MHz and Cs = 4 pF. For the pair at 0.6 V common mode driven +/-0.3 V a side, the odd part of Ron cancels, and the tracking error at three times the input frequency is w Cs dR / 4 of the differential amplitude.

Each column below is one run of `signoff sim signoff/azohold.toml ronsweep --corner CORNER` on the schematic netlists.

| Figure | Range (V) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| boot_ron_min_ohm | 0.3 to 0.9 | 30.4 | 39.4 | 43.7 | 28.9 |
| boot_ron_max_ohm | 0.3 to 0.9 | 37.9 | 55.7 | 57.3 | 33.2 |
| boot_ron_max_wide_ohm | 0.24 to 0.84 | 37.1 | 53.8 | 55.7 | 32.8 |
| boot_vgs_min_v | 0.24 to 0.9 | 1.083 | 0.981 | 0.982 | 1.177 |
| boot_dr_ohm | | 0.20 | 0.77 | 0.45 | 0.05 |
| boot_hd3_dbc | | -110.4 | -98.8 | -103.4 | -121.8 |
| tg_ron_min_ohm | 0.3 to 0.9 | 48.9 | 77.5 | 80.8 | 36.7 |
| tg_ron_max_ohm | 0.3 to 0.9 | 181 | 3633 | 561 | 65.3 |
| tg_dr_ohm | | -122 | -1422 | -352 | -15.7 |
| tg_hd3_dbc | | -54.8 | -33.4 | -45.6 | -72.6 |
| flip_ron_min_ohm | 0.2 to 0.9 | 42.2 | 42.8 | 64.2 | 44.9 |
| flip_ron_max_ohm | 0.2 to 0.9 | 86.4 | 284 | 175 | 59.0 |

The bootswitch stays 13 dB or more below the -85 dBc budget at every corner. The transmission gate of the same NMOS size reaches 3.6 kohm near mid-rail at ss_cold, which is why azohold does not use one at the input.

## Sizing

XMS is 26 um at minimum length, which gives 30 to 38 ohm at the typical corner. The boost capacitor is ten times the 70 fF on the gate side, so the boost stays near 0.9 vdd. XMBG is only strong enough to beat XMB and the 200 ohm source, so the gate can keep up with the falling top plate, and XMT is wide (8 um) for the same reason. XMPD sets the turn-off time and XMPR's width sets the pre-charge speed. The remaining devices carry little current and are close to minimum size.

## Layout

The bootswitch is drawn by `layout/bootswitch.py` with the kit's PCells and placed twice by
the top level. Its devices stand in one row with Metal2 tracks above and below, and the boost
capacitor sits above the tracks. The boosted gate runs only between XMS, XMCH, XMT, XMB and
XMPR, and the XMT control net (pg) runs between the vdd and vss tracks, away from `mid` and
`p1`, which both rise at track start. Extraction (`signoff extract signoff/bootswitch.toml bootswitch`) gives 8.5 fF on the boosted
gate and 11.3 fF on `top`, against the 10 fF each that the schematic used to estimate. The cell is
1657 um², and no N+ area is more than 13.4 um from a substrate tie (`make rules`).

![bootswitch layout, written by layout/bootswitch.py](bootswitch_layout.png)

`signoff/bootswitch.toml` signs the drawn cell off on its own: the kit's DRC, LVS against
`circuits/bootswitch.sp`, extraction, and the row `hd3`, the predicted differential HD3 of
the extracted switch from its resistance at 0.3, 0.6 and 0.9 V (`benches/bootswitch_ron.sp`),
at most -85 dBc.
