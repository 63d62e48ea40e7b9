# OTA output common mode 80 mV high

The first ota_ac run at the typical corner put the OTA output common mode at 1.48 V against the 1.40 V reference. The CMFB then controlled only 15 uA of the 140 uA folding current per side, through pairs of 50 uS. A few microamps of systematic error between the PMOS and NMOS mirrors (their drains sit at very different voltages) left most of the correction to the output common mode.

The CMFB now supplies 30 uA per side from 20 uA tails with a 1:1.5 mirror, and the fixed folding source was trimmed to 107 uA. The output common mode is 1.42 to 1.43 V at the typical corner with the integrator closed (ota_loop, loop_filter). Note that the reference tracks VDDA, so it reads 1.33 V at the slow corner by design.
