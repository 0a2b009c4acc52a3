# Charge pump layout: devices placed off their centres

Seen: the first drawn row gave 65 Magic DRC errors inside and between the devices (poly contact to
diffusion, diffusion spacing, cells overlapping), and the wires missed the source, drain and gate
contacts.

Cause: `magic::gencell` places a new device with the lower left corner of its bounding box on the
cursor box, while the script wired each device about its own origin (the centre of the gate).

Fix: after each generator call the script selects the instance and moves it so that its bounding
box is centred on the wanted point (the kit's MOS cells are symmetric about the gate when both gate
contacts are drawn).
