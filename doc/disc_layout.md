# Discriminator layout

The discriminator is drawn by one Magic script, `layout/disc.tcl`, in the same way as the trim
DAC. It places the PDK's device generators, draws its own wires, taps and port labels, and writes
`build/layout/disc.gds`, which is built and never committed:

```
make layout                         # writes build/layout/trimdac.gds and build/layout/disc.gds
signoff run signoff/disc.toml -j 2  # DRC, LVS, extraction and the delay row
make layout-plot                    # redraws doc/disc_layout.png and doc/trimdac_layout.png
```

![Discriminator layout](disc_layout.png)

## Floorplan

The cell is 246.6 um by 30.5 um. Every device stands in one row, grouped in runs of one well,
and every net has one metal3 rail above the row. The runs are, from the left:

| Run | Well | Devices |
|---|---|---|
| First tail | nwell on vdd | XMb1, XMt1 |
| First pair | nwell on t1 | dummy, XM11, XM12, dummy |
| Ratio and K mirrors | substrate | XMc6, 16 units of M15 and M14 (M14 at positions 3, 7, 10 and 14), XMc1, XM8a XM8b XM13 XM8c XM8d |
| Main tail | nwell on vdd | XM10a XM10b XM9 XM10c XM10d XM10e, XMc2, XMt2a to XMt2e, XMb2, XMt2f to XMt2k, XMh1, XMhs |
| Main pair | nwell on t2 | dummy, XM1a, XM2a, XM2b, XM1b, dummy |
| Second stage and load | substrate | XMc4, XM5, XM4, XM3, XMc3 |
| Pull-up and pmos logic | nwell on vdd | XM6, XMc5, XPf, XPen, XPh1 to XPh4, XPg1 to XPg3, XPo |
| Nmos logic | substrate | XNf, XNen, XNh1 to XNh4, XNg1 to XNg3, XNo |

The main pair is ordered A B B A, so a linear gradient along the row cancels between M1 and M2.
The first pair stands side by side. Both pairs have a dummy of their own size at each end, with
gate, source, drain and well on the tail net. These dummies are shorted, so LVS drops them and
the netlist does not list them. Each run has its own tap strip below it, joined to its well net's
rail, and the runs stand 4 um apart so that nwells of different nets keep their 1.27 um.

Devices with two fingers take their shared drain straight up from the middle pad, and a metal1
bar joins the two gate contacts. The rails are 0.38 um wide on a 0.9 um pitch, in this order from
the bottom:

| Rail | o1 | (empty) | n3 | n13 | n14 | n9 | t1 | t2 | o2 | nhys | inn | inp | ib1 | ib2 | vss | vdd | fire | en | en_n | hold_p | hold_n | hold | h1 | g1 | g2 | hit_n | hit | blank |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|

The o1 rail is the lowest and has an empty track above it, because o1 is the node that the
extracted capacitance slows most. Every port is labelled on its rail in metal3.

## Netlist change

The estimated wire loads (the `Cw` lines) are removed from `cells/disc.spice`, because the
extracted netlist carries the real ones and LVS refuses ideal elements. No device was changed.

## Results

From `signoff run signoff/disc.toml -j 2` on the extracted layout (Magic, capacitance only):

| Check | Result |
|---|---|
| DRC (Magic full rules and the kit's KLayout deck) | no violation |
| LVS | 79 devices and 9 ports match, 4 shorted dummies dropped |
| Wiring capacitance | 547.0 fF |
| Area | 7512 um2 |
| Delay on the large pulse, at most 20 ns | 25.75 ns at tt, 27.02 ns at slow_cold, 24.63 ns at fast_hot (fails) |
| Idle current (printed, no row) | 0.978 uA at tt, 0.974 uA at slow_cold, 0.988 uA at fast_hot |

The block is not signed off. The extracted capacitance on the high-impedance nodes is far above
the estimates that the schematic carried:

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| o1 | 0.5 | 11.0 |
| n3 | none | 13.1 |
| o2 | 0.5 | 16.3 |
| n13 | 0.5 | 35.4 |
| n9 | 0.5 | 23.3 |
| t2 | 1 | 70.1 |
| hit_n | none | 41.3 |

At tt the schematic (without the estimates) detects the 16 mV overdrive pulse of `disc_tb` after
32.9 ns and the large pulse after 8.25 ns. The extracted block misses the 16 mV pulse and fires
only on the large one. Adding capacitance to o1 alone in the schematic shows where the margin is:
3 fF still detects the 16 mV pulse (54.0 ns), 5 fF misses it.

`signoff/channel.toml` gives disc its layout, so the channel's benches simulate the extracted
discriminator. These runs were made with `signoff sim signoff/channel.toml timewalk --corner C -j 1`:

| Corner | Extracted disc | Schematic disc |
|---|---|---|
| tt | walk 67.3 ns, threshold 2206 e- | walk 35.0 ns, threshold 1593 e- |
| slow_cold | walk 67.2 ns, threshold 2556 e- | not run here |

The limit is 50 ns, so the time walk fails on the extracted discriminator.
