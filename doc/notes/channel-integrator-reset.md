# Integrators with no DC state before enable

The channel's DC operating point did not converge at typical, and with EN held low ngspice fell back to its transient operating point. While run is low the bridge outputs are held, so the loop is open and both integrators have no DC feedback (C1 and C2 block it). Their outputs have no defined DC value, and in a transient they wind up to a rail before the bridge starts.

C1 and C2 now have reset switches that close while run is low. The OTA then works as a follower at its own common mode, and the loop starts from zero when the bridge starts switching. This alone did not make the channel's operating point converge (see the note on the channel transient).
