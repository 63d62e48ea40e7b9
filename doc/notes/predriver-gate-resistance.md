# Single-finger predriver devices were slow

The first half-bridge drew its predriver and restore devices as single fingers up to 300 um wide. The kit's PSP model carries gate resistance per finger (rshg 20 ohm per square for the hv NMOS, 40 for the PMOS, contacted at both ends), and the resistance of one finger grows with the square of its width. A 300 um NMOS at L 0.6 um stepped from a 1 ohm source reached 90 % of its drain current 1.9 ns after the step as one finger, and 0.09 ns as 30 fingers of 10 um (slow corner, -40 C, single-device run). A 2 mm source follower drawn as one finger could not follow its gate within tens of nanoseconds at all.

Every device wider than about 20 um now has fingers of 10 um or less, and the output stack uses the 10 um fingers of its layout (ng 4000 for the PMOS, 1600 for the NMOS).
