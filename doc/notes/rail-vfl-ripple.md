# Rail: VFL moves more than 0.3 V under the gate-charge load

**Symptom.** With 1.5 nF from VFL to VDDH and 10 uA of follower idle current, the rail bench (typical, VDDH 3.6 and 4.8 V) gave a VFL excursion of 326 and 349 mV under the load of two half-bridges switching in phase at 580 kHz.

**Cause.** Each edge dumps 260 pC into VFL (173 mV on 1.5 nF), and the 150 uA mean load current has to be carried by a follower that idles at 10 uA, so VFL also creeps up by about 0.15 V until the follower sinks it.

**Fix.** The capacitor is now 2 nF and the idle current 20 uA (the pull-up is 133 k), with a follower of W = 200 um. The excursion is 230 to 260 mV over the corners.
