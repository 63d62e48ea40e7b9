# The drawn half-bridge misses the stress limit that its schematic meets

On the schematic the half-bridge bench with real neighbours gives 3.22 V at typical and 3.25 V at fast (halfbridge_stress, stand-in). The drawn half-bridge, extracted with merged fingers and simulated alone on the kit's build, gives 3.45 V at typical, 3.71 V at slow and 4.33 V at fast, every time on Pcasc's gate-drain, at fast at enable (bridge_stress, CI of f6f0a4e).

Two causes are likely and neither is confirmed yet. The layout adds capacitance where the gate drivers are most sensitive: the request copies nk and pk run about 1.5 mm around the stack into the networks, and the network capacitors sit 230 to 600 um from their follower gates on 1 um trunks (design review L3). And bridge_stress drives one half-bridge against an ideal far end, while halfbridge_stress runs two real half-bridges, so the first step is to run bridge_stress on the schematic at the same corners to separate the bench from the layout. The fix is open (pending: bridge_stress).
