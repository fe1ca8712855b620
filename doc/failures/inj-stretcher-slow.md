# Stretcher missed the replica pulse at the slow corner

The first stretcher was a NOR2 SR latch set by the replica pulse `pr`. Its set input put two series PMOS and an NMOS gate on `pr`, so `pr` was loaded beyond the real `pulse` net and peaked at 1.3 V at the slow corner. The latch's set side could not pull `qb` low against its own pull-up, `q` never rose, and `refd` stopped.

Fix: `qb` is now set low by a single NMOS gated by `pr` and cleared high by a PMOS gated by `ref`. A long-L keeper inverter holds the state and loses to both. The load on `pr` is one 1.68 um gate, and the leading edge of `q` is one inverter after the set device.
