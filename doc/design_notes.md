# Design notes

Each failure met while building the pulser is kept here with its cause and its fix. Figures name the bench and corner that showed them, and all come from schematic simulation.

## Level shifters during a rail ramp

- **High gate lagging vhigh.** In the startup bench the high input pfet saw 2.0 to 2.5 V gate-source while vhigh ramped, and the high switch turned on. The charge pfet was 1 um by 0.5 um, and its drive while vhigh is low comes from the pull-on diode, so it carried about 4 uA against the 6.5 uA that the 6 pF MIM needs at 1 V/us. We widened the high charge pfet to 8 um and the source charge pfet to 4 um. The largest lag is now 1.20 V, and their off leakage stays near 10 pA at ff and 85 C, so droop is unchanged.
- **Sink charge drive following vhigh.** At ff with vmid absent the sink charge nfet reached 1.978 V. The mirror's output current grows with vhigh - vmid through channel-length modulation, and a 1.2 Mohm resistor turned that into gate drive (2.26 V at ff). The resistor and diode were replaced by two stacked diode-connected nfets on vmid, which bound the drive to about 1.4 V.
- **Floating and over-stressed nodes in the recharge shifter.** sink_feed floated whenever `recharge` was high, so a 10 Mohm res_xhigh_po now holds it to vmid. The two gate-drain-shorted blocking nfets reached 4.7 to 4.95 V reverse gate-source when vmid came first. They are now gate-shorted junction diodes in their own deep n-well, like the blocking diodes of the mid switch. A pw2dn diode with vmid on both terminals was removed.
- **Shifter cascode near its drain-source rating.** With vdd absent the high-side shifter cascode reached 10.32 V. A second nfet_g5v0d10v5 cascode, gated from a tap near vhigh / 2, splits the voltage, and the sink feed pfet gets a cascode from the same tap. The largest drain-source voltage in the shifter is now 8.53 V.
- **Slower sink release (open).** The 10 Mohm resistor's parasitic capacitance slowed the release of the sink charge device from 12 ns to 73 ns at slow. This is inside the 200 ns from the fall of `recharge` to the first edge.

## Measurement

- The charge per transition was overstated by up to 30% at coarse time steps, because the window mean was taken over the samples inside the window but multiplied by the whole window. The mean is now integrated exactly over the window, and a test holds the charge to the same value at three time steps.
- A burst of five periods passed as four, because only the first sixteen segments were checked. The measurement now fails if a switch turns on after them.
