# Ring: a deeper cascode bias makes the cold, low-supply point worse

Seen: the cascode bias diodes leave the copies' drains at about 0.15 V (PMOS) and 0.18 V (NMOS)
from their rails, near the edge of saturation. A deeper bias (the vcp diode at 0.5/2 um and the
vcn diode at I_osc/2) put them at 0.3 to 0.4 V, but the ratio at tt, 1.62 V, -40 C went from -2.7
to -4.2 % (benches/ring.py --point, schematic, 20 ps cap).
Cause: a deeper bias takes the headroom from the cascodes and the switches, and at 1.62 V and
-40 C, where the thresholds are highest, the ramp current then falls before the trip.
Fix: the vcp diode keeps the shallower bias. The vcn diode was deepened later for the DAC's headroom
at ss (ring-cascode-headroom-ss-cold.md). The reference diodes sit under the same cascodes as the
copies, so the copies' drain voltage matches the reference's at rest either way.
