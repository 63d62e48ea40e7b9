# Idle C1 bank left floating at fsel = 1

The ota_loop bench stopped at the typical corner with fsel = 1 (both gain settings) before the AC runs, with "Transient op failed, timestep too small". At fsel = 1 the 23-unit part of each C1 bank was cut from the virtual ground by its switch, so its top plate had no DC path at all, and the operating point could not be found.

We now short the idle bank to its own bottom plate (o1n or o1p) with a small transmission gate driven by fsel. The bank then sits at zero volts across itself, never floats and adds no load on the OTA output. The bench passes at every corner with fsel = 1. The same keeper is used on the C2 bank in the gm-C.
