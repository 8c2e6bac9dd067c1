# Design attempts of the first comparator

Each patch here changes a copy of the comparator schematic to try one way of holding the offset over common mode. None of them is part of the drawn design, and none is applied by the build or by CI. The comparator design study, section Design attempts, gives what each attempt measured and why it was left.

| patch | change |
|---|---|
| latch_pfets_eight_times_area.patch | latch pfets MLP1 and MLP2 8 um by 0.7 um |
| tail_quarter_width.patch | tail MT 2 um by 0.35 um, two fingers |
| tail_eighth_width.patch | tail MT 1 um by 0.35 um, two fingers |
| tail_gate_ideal_bias.patch | tail gate driven by an ideal source, 0.5 V during evaluation |

To measure an attempt, apply it to a clean checkout, rebuild the netlist, and run the offset sensitivity bench at tt and at ff 85 C and the decision bench at ss -40 C on the schematic:

```
git apply benches/attempts/tail_quarter_width.patch
make netlist
signoff sim signoff/frontend.toml offset_sensitivity --schematic --corner tt --at vcmin=0.5,0.1
signoff sim signoff/frontend.toml offset_sensitivity --schematic --corner ff_hot --at vcmin=0.5,0.1
signoff sim signoff/frontend.toml decision --schematic --corner ss_cold --at vcmin=0.5 --at vod=0.00088
```

The shift of the trip point between the two common modes is |sens_mlp1 at 0.1 V - sens_mlp1 at 0.5 V| times the sigma of the threshold difference of the latch pair: 18.4 mV for the 2 um by 0.35 um pfets against which the attempts were measured, 9.2 mV for the drawn 8 um by 0.35 um and 6.5 mV for 8 um by 0.7 um (the comparator datasheet, section Trim, gives the kit's figure). Only the schematic changes, so the layout of a patched copy no longer matches it and its extracted benches do not apply.
