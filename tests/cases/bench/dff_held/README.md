# DC results of dff with D turned over against each latch

Each folder holds the two DC tables that the dff bench writes, with values chosen by hand. You read them with `dff_dc_figures` and the nominal point of 400 mV and 100 uA.

Each table runs the phase in steps of 0.5 from 0 to 5. CLK rises from phase 0 to 1, D turns over against the master's bit from 1 to 2 and back from 2 to 3, CLK falls from 3 to 4, and D turns over against the slave's bit from 4 to 5. `dc_one.txt` stores a 1 and `dc_zero.txt` a 0, the same levels mirrored.

In the plain table, Q and the master's output M hold 1.19 V and 0.80 V once stored. With D turned over, each latch keeps 0.35 V of its 0.39 V, a share of 0.897. Every tail carries 100 uA with its drain at 0.45 V, and VBN is at 0.55 V.

| Folder | Change from the plain tables | Result |
| --- | --- | --- |
| droop_master | the master keeps 0.312 V of a stored 1 with D turned over, its tail 97 uA at 0.43 V there | held_share_master_1 0.8, held_share_master 0.8, held_share_slave 0.897, held_share 0.8, tail_ua 97, tail_drain_mv 430 |
| droop_slave | the slave keeps 0.312 V of a stored 0 with the master turned over, its tail 97 uA at 0.43 V there | held_share_slave_0 0.8, held_share_slave 0.8, held_share_master 0.897, held_share 0.8, swing_q_c0x_mv 322 |
| never_stored_master | the master closes on 10 mV of a 1 | fails, the master never stored a 1 |
| never_stored_slave | the slave closes on 10 mV of a 0 | fails, the slave never stored a 0 |
| lost_master | the master's stored 0 reads as a 1 at phase 2 | fails, the master's stored 0 flipped |
| lost_slave | the slave's stored 1 reads as a 0 at phase 5 | fails, the slave's stored 1 flipped |
| no_column | `dc_zero.txt` has no m_n | fails, no column m_n |
