# Zanthra

Zanthra is a three-level transmit pulser IP on SKY130 for a wearable ultrasound patch. It drives a 5 MHz burst of up to 10 V peak-to-peak into a piezo element straight from 1.8 V logic. Every switch is a thin-oxide nfet_01v8 or pfet_01v8 input device under a g5v0d10v5 cascode whose gate sits on a decoupled bias rail, so the logic only moves small thin-oxide gates. The high-side and mid-level input gates are reached through capacitive level shifters (one MIM capacitor and one charge transistor each).

```
                 vhigh (9.5 to 10.5 V)                     vmid (4.75 to 5.25 V)
                    |                                        |
  high_on -[driver]-||- high gate -- pfet_01v8 -- pfet_g5v0d10v5 --+
                   MIM  charge pfet   clamp nfet to clamp_high      |  cascode gate on gate_high
                                                                    |
  mid_sink_on -[driver]-||-> sink:   out -> diode -> nfet_g5v0d10v5 -> nfet_01v8 -> vmid
  mid_source_on -[driver]-||-> source: vmid -> pfet_01v8 -> pfet_g5v0d10v5 -> diode -> out
                                                                    |
  low_on -[driver]------------> nfet_01v8 -- nfet_g5v0d10v5 --------+---- out ---- piezo
                                clamp pfet to clamp_low             |  cascode gate on gate_low
                                                         bleeder (res_xhigh_po) to vmid
  recharge --> recharge_shifter --> charge_high_n, charge_sink, charge_source_n
  cascode_bias --> clamp and gate rails of each switch (decoupled, replica-tracked)
```

| block | file |
|---|---|
| high-side PMOS cascode switch with its level shifter | `circuits/high_switch.spice` |
| low-side NMOS cascode switch, gated from logic | `circuits/low_switch.spice` |
| diode-steered mid-level switch (sink and source branches) | `circuits/mid_switch.spice` |
| cascode bias generator | `circuits/cascode_bias.spice` |
| recharge shifter with rail-good sense | `circuits/recharge_shifter.spice` |
| top level, bleeder and estimated wire loads | `circuits/pulser.spice` |
| transmit sequencer (first cut, run in ngspice through d_cosim) | `rtl/tx_sequencer.sv` |

## Results

RESULTS_TABLE

## Running

The project needs the `signoff` command, ngspice 45 with d_cosim and Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (`python3 -m pip install -r requirements.txt`). `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the burst at the typical corner and draw its waveform (`build/burst_tt.png`):

```
make burst
```

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`make bench BENCH=startup CORNER=slow` runs any bench at any corner. CI runs `.ci/run`, which installs the packages and calls `make test`.

## Status

STATUS_TEXT
