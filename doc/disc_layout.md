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

The cell is 208.7 um by 19.1 um. The devices stand in two rows with one metal3 rail channel
between them. The upper row is drawn upside down, so both rows turn their gates and pads towards
the channel and every rise is a short metal2 line. The main pair stands in the upper row and the
second stage directly below it, so o1 runs from M2a and M2b straight down to XM4, XM5, XMc4 and
XMhs. The runs are, from the left:

| Row | Run | Well | Devices |
|---|---|---|---|
| Upper | Main tail | nwell on vdd | XM10a XM10b XM9 XM10c XM10d XM10e, XMc2, XMt2a to XMt2k, XMb2, XMt2l to XMt2v, XMh1 |
| Upper | First tail | nwell on vdd | XMb1, XMt1 |
| Upper | First pair | nwell on t1 | dummy, XM11, XM12, dummy |
| Upper | Main pair | nwell on t2 | dummy, XM1a, XM2a, XM2b, XM1b, dummy |
| Lower | Ratio and K mirrors | substrate | XMc6, 16 units of M15 and M14 (M14 at positions 3, 7, 10 and 14), XMc1, XM8a XM8b XM13 XM8c XM8d |
| Lower | Hysteresis switch | nwell on vdd | XMhs |
| Lower | Second stage | substrate | XMc4, XM5, XM4, XM3, XMc3, XNf |
| Lower | Pull-up and pmos logic | nwell on vdd | XMc5, XPf, XM6a, XM6b, XPg1, XPh2, XPh1, XPh3, XPh4, XPg2, XPg3, XPo, XPen |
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
row (the logic) use any free track. The tracks on either side of o1 and of inp are then left
empty over the rails' spans, because both nodes are charged by small currents near the threshold
and a neighbouring rail 0.37 um away adds about 0.08 fF per um. The script prints the assignment,
which today reads from the bottom:

| Track | Nets |
|---|---|
| 0 | o1, fire, n13, g2 |
| 1 | h1, hold_p (right of the upper row only) |
| 2 | hit_n, n14 |
| 3 | n3, n9, g1 |
| 4 | o2, nhys, hold_n |
| 5 | en |
| 6 | en_n |
| 7 | ib2, hold |
| 8 | vdd, hit |
| 9 | t1, blank |
| 10 | inn |
| 11 | empty |
| 12 | inp, ib1 |
| 13 | empty |
| 14 | t2 |

Every port is labelled on its rail in metal3, vss on a metal3 patch at the left end of its rail.

## Netlist changes

The estimated wire loads (the `Cw` lines) are removed from `cells/disc.spice`, because the
extracted netlist carries the real ones and LVS refuses ideal elements.

Two changes were made for the extracted block in the channel. The static main tail has 22 units
instead of 11 (IB2 = 1.54 uA), and the o2 pull-up is two 70 nA units (XM6a and XM6b, each a copy
of the ib2 diode) instead of one 35 nA device at L=4. The first buys time walk, the second ends a
20 ke- hit within 1 us. Both are described in the design failures, under the discriminator and
trim DAC.

## Results

From `signoff run signoff/disc.toml -j 2` on the extracted layout (Magic, capacitance only):

| Check | Result |
|---|---|
| DRC (Magic full rules and the kit's KLayout deck) | no violation |
| LVS | circuits match uniquely, shorted dummies dropped |
| Wiring capacitance | 369.4 fF |
| Area | 3997 um2 |
| Delay on the large pulse, at most 20 ns | 13.28 ns at tt, 13.76 ns at slow_cold, 12.69 ns at fast_hot |
| Idle current (printed, no row) | 1.746 uA at tt, 1.737 uA at slow_cold, 1.759 uA at fast_hot |
| Static trip, nominal die (printed, no row) | -0.61 mV at tt, 0.13 mV at slow_cold, -6.03 mV at fast_hot |

The wiring on the fast nodes, summed over the coupling capacitors of the extracted netlist of
the timewalk run, against the earlier layouts (single row, then two rows with 11 tail units and no
empty tracks):

| Net | Single row (fF) | Two rows (fF) | 22 tail units, empty tracks (fF) |
|---|---|---|---|
| o1 | 11.0 | 6.6 | 6.5 |
| n3 | 13.1 | 12.2 | 12.6 |
| o2 | 16.3 | 8.6 | 10.5 |
| fire | 27.3 | 10.4 | 9.5 |
| hit_n | 41.3 | 17.5 | 16.7 |
| t2 | 70.1 | 47.4 | 55.9 |
| inp | 33.8 | 13.2 | 11.0 |
| n13 | 35.4 | 22.1 | 23.3 |
| n9 | 23.3 | 19.4 | 20.0 |

The 16 mV overdrive pulse of `disc_tb` is still missed on the extracted block at all three
corners, and it fires only on the large pulse.

## The block in the channel

The channel simulates the extracted discriminator, through its `[[cell]]` entry in
`signoff/channel.toml`. The time walk comes from
`signoff sim signoff/channel.toml timewalk --corner C`, which first sets vth so that code 8 fires
at half the 2000 e- pulses, and the hit errors from
`signoff sim signoff/channel.toml chain --corner C`, both on the extracted discriminator:

| Corner | Time walk, at most 50 ns | vth for 2000 e- at code 8 | Chain errors |
|---|---|---|---|
| tt | 41.8 ns | 626.1 mV | 0 |
| slow_cold | 41.0 ns | 618.9 mV | 0 |
| fast_hot | 48.4 ns | 636.0 mV | 0 |

These figures are for the main pair at 12 um2 a side (w=4, l=1.5 in two fingers a device). The
pair was 16 um2 a side until the fourth attempt on the time walk, which the failure notes record.
With it the walk was 44.5, 43.4 and 52.1 ns. The wiring table, the idle current, the static trip
and the chain errors in this section were measured on the 16 um2 pair and were not rerun here
(the CI run gives the channel's chain errors and idle current on the current layout).

Before the bench set vth, it held vth at 617 mV, which put the threshold at code 8 at 1676,
1969 and 1289 e-, and the walk was 44.4, 43.4 and 50.8 ns. The longest hit in `chain`, on 20 ke-,
lasts 0.85, 0.94 and 0.84 us.

With the same entry, the channel idles at 7.91 uA at tt (`signoff sim signoff/channel.toml idle
--corner tt`, 7.14 uA with 11 units), and the static trip of `disc_tb` spreads by 4.88 mV sigma over
30 mismatch samples at tt (`signoff sim signoff/channel.toml disc_tb --corner tt --samples 30`).

The same layout with 11 tail units and a 35 nA o2 pull-up walked 53.2, 53.9 and 56.8 ns (fixed
vth) and had 2 long hits in `chain` at tt.

At fast_hot with vth set for 2000 e-, a study on the extracted netlist (the failure notes,
Discriminator and trim DAC) shows that about two thirds of the walk is the CSA's own rise to the
threshold. With every extracted capacitor of the discriminator removed the walk is 35.2 ns, with
the wiring of o1 removed 45.9 ns and with that of inp removed 47.1 ns. A further cut must
therefore come from o1 and inp, on the devices or the wiring. At a fixed vth more static current
also lowered the threshold at code 8 (947 e- at 30 units, under the 1000 e- pulse of `chain`),
and with vth set for 2000 e- both 11 and 33 units walk longer than 22.
