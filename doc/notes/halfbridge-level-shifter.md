# Half-bridge level shifter did not flip

The first halfbridge run (benches/halfbridge.sp, typical) held the Psw gate at VFL for the whole run, so Psw stayed on while Nsw switched and the stack drew 0.9 A from VDDH.

The PMOS cascodes that keep the latch nodes above VFL had their bulk on VDDH. With the latch node near 2.6 V the body effect raised their threshold so far that the pull-down could not bring the node below the latch's trip point, and the 1 um latch PMOS held it there. The P-gate sense had the same cascode and never saw Psw turn on.

The cascodes now sit in their own n-well tied to their source, the latch devices are weak (L = 2 um for the PMOS, 1 um for the NMOS), and the sense inverter trips near 0.7 V. The level shifter then flips within a few nanoseconds.
