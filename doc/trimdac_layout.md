# Trim DAC layout

The trim DAC is drawn by one Magic script, `layout/trimdac.tcl`. It places the PDK's device
generators from `sky130A.tcl`, draws its own wires, taps and port labels, and writes
`build/layout/trimdac.gds`. The GDS is built, never committed:

```
make layout                            # runs the script in Magic, writes build/layout/trimdac.gds
signoff run signoff/trimdac.toml       # DRC, LVS, extraction and the settling row
make layout-plot                       # redraws doc/trimdac_layout.png with layout/plot.py
```

`make signoff` and `make` build the layout first, because `signoff/channel.toml` and
`signoff/trimdac.toml` both read the GDS.

![Trim DAC layout](trimdac_layout.png)

## Floorplan

The cell is 97.6 um by 68.3 um. The unit array is on the left, the switch and gating row runs
along the bottom, and R_t, the filter capacitor and the kick capacitor stand above the rails.

| Part | Drawn as |
|---|---|
| Unit array | one column of the reference and 15 units (nfet w=1 l=10), with a dummy at each end, sources on a tapped vss bus, gates on one metal2 line |
| Switches and gating | one slice per bit (Ms, Mt, the NAND and the inverter), every second slice mirrored so that two bits share an nwell, kick switches at the right end |
| R_t | res_high_po_1p41 serpentine of 8 fingers of 44.66 um, with a dummy strip on each side tied to vss |
| Cf | 2 by 2 plates of 16 um, top plates joined below on vthr, bottom plates joined above on vss |
| Ckick | one 11.8 um plate, top plate on vss |
| Taps | a p-tap strip under the unit array's vss bus and under every nmos run, an n-tap strip in each nwell |

The unit column is ordered, from the bottom:

| Position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Device | dummy | bit 3 | bit 2 | bit 3 | bit 1 | bit 3 | bit 2 | bit 3 | ref | bit 0 | bit 3 | bit 2 | bit 3 | bit 1 | bit 3 | bit 2 | bit 3 | dummy |

Bits 1 to 3 are symmetric about the centre of the column, so a linear gradient along it cancels
in each of them. The reference and bit 0 sit one pitch (1.8 um) either side of the centre.

## Wiring

Every net has one metal3 rail above the device row. Devices reach their rail on metal2, and R_t
and the capacitors drop to theirs on metal4. The rails run from their first to their last
connection, in this order from the bottom:

| Rail | vss | ilsb | vdd | kick | en | b | x | sn | s | vth | vthr | d0 | d1 | d2 | d3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|

The b, x, sn and s rails are cut into one segment for each bit. The order keeps ilsb and kick
between quiet nets, because the gate line is restored only by the 40 nA reference diode (see
[failures.md](failures.md)). Every port is labelled on its rail in metal3.

To follow the same structure in another block, place each device with `place` at its own origin,
take its pads out with `via1` and `rise`, list its nets in the rail order, and let `note` collect
the rail extents.

## Netlist change

The kit's MIM generator draws at most 30 um a side, so the 2 pF filter capacitor is four plates of
16 um in `cells/trimdac.spice` as in the layout. The total area is that of the former 32 um
plate, and the extra edge adds about 1% to the model's capacitance.

## Results

From `signoff run signoff/trimdac.toml` on the extracted layout (Magic, capacitance only):

| Check | Result |
|---|---|
| DRC (Magic full rules and the kit's KLayout deck) | no violation |
| LVS | 56 devices and 10 ports match |
| Wiring capacitance | 343.2 fF |
| Area | 6689 um2 |
| Settling to a tenth of a step, at most 1 us | 0.533 us at tt, 0.639 us at slow_cold, 0.435 us at fast_hot |
| Step (printed, no row) | 3.245 mV at tt, 3.593 mV at slow_cold, 2.867 mV at fast_hot |
| Planted fault (via2 of the gate line left out) | caught by LVS |

The schematic settles in 0.429, 0.527 and 0.341 us at the same corners. The difference comes
from the parasitic capacitance on vthr and the coupling that is left between the rails.

`signoff/channel.toml` gives trimdac its layout, so every bench of the channel simulates the
extracted DAC. These runs were made at tt with `signoff sim signoff/channel.toml BENCH --corner tt`:

| Bench | Extracted DAC | Schematic DAC |
|---|---|---|
| `trimdac_tb` | step 3.245 mV, settling 0.533 us, vthr noise 42.7 uV | step 3.248 mV, settling 0.429 us, vthr noise 43.9 uV |
| `chain` | 0 wrong hits | not run |
| `idle` | 6.98 uA | 6.98 uA |
| `pd` | 0.28 nA | not run |
