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

The cell is 168.5 um by 17.6 um. The devices stand in two rows with one metal3 rail channel
between them. The upper row is drawn upside down, so both rows turn their gates and pads towards
the channel and every rise is a short metal2 line. The main pair stands in the upper row and the
second stage directly below it, so o1 runs from M2a and M2b straight down to XM4, XM5, XMc4 and
XMhs. The runs are, from the left:

| Row | Run | Well | Devices |
|---|---|---|---|
| Upper | Main tail | nwell on vdd | XM10a XM10b XM9 XM10c XM10d XM10e, XMc2, XMt2a to XMt2e, XMb2, XMt2f to XMt2k, XMh1 |
| Upper | First tail | nwell on vdd | XMb1, XMt1 |
| Upper | First pair | nwell on t1 | dummy, XM11, XM12, dummy |
| Upper | Main pair | nwell on t2 | dummy, XM1a, XM2a, XM2b, XM1b, dummy |
| Lower | Ratio and K mirrors | substrate | XMc6, 16 units of M15 and M14 (M14 at positions 3, 7, 10 and 14), XMc1, XM8a XM8b XM13 XM8c XM8d |
| Lower | Hysteresis switch | nwell on vdd | XMhs |
| Lower | Second stage | substrate | XMc4, XM5, XM4, XM3, XMc3, XNf |
| Lower | Pull-up and pmos logic | nwell on vdd | XMc5, XPf, XM6, XPg1, XPh2, XPh1, XPh3, XPh4, XPg2, XPg3, XPo, XPen |
| Lower | Nmos logic | substrate | XNg1, XNh3, XNh2, XNg2, XNg3, XNh1, XNh4, XNo, XNen |

The main pair is ordered A B B A, so a linear gradient along the row cancels between M1 and M2.
The first pair stands side by side, next to the main pair, because the two pairs share inp and
inn. Both pairs have a dummy of their own size at each end, with gate, source, drain and well on
the tail net. These dummies are shorted, so LVS drops them and the netlist does not list them.

Each run has its own tap strip on the side away from the channel. Every pad on a run's well net
is tied to that strip in metal1 and has no rise of its own. The substrate taps are joined by a
metal2 rail below the lower row, so vss takes no track in the channel. The runs of one row stand
4 um apart, so that nwells of different nets keep their 1.27 um. Devices with two fingers take
their shared drain out of the middle pad, and a metal1 bar joins the two gate contacts. The
drains of M2a and M2b are joined by a metal2 strap in the upper row, so o1 has a single rise
from the pair.

## Rails

Each net has one rail from its first to its last pin. The rails are 0.38 um wide on a 0.75 um
pitch, and nets whose spans leave room share a track. The script assigns the tracks itself: the
fast nets choose first, nets of the upper row only fill the tracks from the top, and a net takes
a track only where its rises cannot meet those of the other row. Nets to the right of the upper
row (the logic) use any free track. The script prints the assignment, which today reads from the
bottom:

| Track | Nets |
|---|---|
| 0 | o1, fire, n13, g2 |
| 1 | hit_n, n14 |
| 2 | n3, n9, h1, hold_p |
| 3 | o2, nhys, g1 |
| 4 | en |
| 5 | en_n |
| 6 | ib2, hold_n |
| 7 | vdd, hold |
| 8 | t1, hit |
| 9 | inn, blank |
| 10 | inp, ib1 |
| 11 | t2 |

Every port is labelled on its rail in metal3, vss on a metal3 patch at the left end of its rail.

## Netlist change

The estimated wire loads (the `Cw` lines) are removed from `cells/disc.spice`, because the
extracted netlist carries the real ones and LVS refuses ideal elements. No device was changed.

## Results

From `signoff run signoff/disc.toml -j 2` on the extracted layout (Magic, capacitance only):

| Check | Result |
|---|---|
| DRC (Magic full rules and the kit's KLayout deck) | no violation |
| LVS | circuits match uniquely, shorted dummies dropped |
| Wiring capacitance | 314.7 fF |
| Area | 2966 um2 |
| Delay on the large pulse, at most 20 ns | 17.06 ns at tt, 17.53 ns at slow_cold, 16.62 ns at fast_hot |
| Idle current (printed, no row) | 0.978 uA at tt, 0.974 uA at slow_cold, 0.988 uA at fast_hot |

The wiring on the fast nodes, summed over the coupling capacitors of the extracted netlist of
the same run, against the single-row layout that came before:

| Net | Single row (fF) | Two rows (fF) |
|---|---|---|
| o1 | 11.0 | 6.6 |
| n3 | 13.1 | 12.2 |
| o2 | 16.3 | 8.6 |
| fire | 27.3 | 10.4 |
| hit_n | 41.3 | 17.5 |
| t2 | 70.1 | 47.4 |
| inp | 33.8 | 13.2 |
| n13 | 35.4 | 22.1 |
| n9 | 23.3 | 19.4 |

The 16 mV overdrive pulse of `disc_tb` is still missed on the extracted block at all three
corners, and it fires only on the large pulse.

## Time walk in the channel

These runs put the drawn discriminator into the channel, with a `[[cell]]` entry for disc and
its layout added to `signoff/channel.toml`, and were made with
`signoff sim signoff/channel.toml timewalk --corner C`:

| Corner | Extracted disc | Schematic disc |
|---|---|---|
| tt | walk 53.2 ns, threshold 1917 e- | walk 35.0 ns, threshold 1593 e- |
| slow_cold | walk 53.9 ns, threshold 2244 e- | not run here |
| fast_hot | walk 56.8 ns, threshold 1601 e- | not run here |

With the same entry, `signoff sim signoff/channel.toml chain --corner tt` counted 2 errors
(no missed and no false hit, but one hit longer than 1 us in each of the two leakage runs), and
`signoff sim signoff/channel.toml disc_tb --corner tt` gave a delay_large of 17.06 ns. The chain
and disc_tb were not run at the other corners.

The limit is 50 ns, so the time walk still fails on the extracted discriminator, and the entry
is not committed: the channel simulates the schematic discriminator.

The remaining walk was traced on an earlier cut of this layout, which had the first pair at the
left end of the upper row and gave 58.3 ns at tt. The timewalk deck of that tt run was rerun in
ngspice with the extracted capacitors of some nets set to zero:

| Wiring set to zero | Walk at tt (ns) |
|---|---|
| none | 58.3 |
| every net | 35.1 |
| o1 | 47.7 |
| inp and inn | 46.4 |
| o2 | 54.7 |
| t2 | 55.2 |
| n3 | 55.2 |
| fire and hit_n | 56.1 |
| n13, n14 and n9 | 57.8 |

Moving the first pair next to the main pair then halved the wiring on inp and inn and brought the
walk to 53.2 ns. What remains is spread over o1 and several other nets, so a further cut in the
layout alone is unlikely to reach 50 ns with margin, and the main stage needs more drive into o1.
