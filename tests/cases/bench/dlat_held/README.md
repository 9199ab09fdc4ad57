# DC results of dlat with D turned over in the hold phase

Each folder holds the four DC tables that the dlat bench writes, with values chosen by hand. You read them with `dlat_dc_figures` and the nominal point of 400 mV and 100 uA. `dc_high.txt` and `dc_low.txt` are the same in every folder, Q at 1.19 V and 0.81 V, Q_N at 0.80 V and 1.20 V, 100 uA. The turn sweeps run the phase 0, 0.5, 1, 1.5 and 2, that is track, half shut, shut, D half turned and D turned over.

| Folder | Turn sweeps | Result |
| --- | --- | --- |
| droop_one | the stored 1 keeps 0.312 V of 0.39 V, the stored 0 keeps 0.35 V of 0.39 V | held_share_1 0.8, held_share_0 0.897, held_share 0.8 |
| droop_zero | the stored 1 keeps 0.34 V of 0.39 V, the stored 0 keeps 0.312 V of 0.39 V | held_share_1 0.872, held_share_0 0.8, held_share 0.8 |
| never_stored | the latch closes on 10 mV after tracking a 1 on 390 mV | fails, the track phase never stored a 1 |
| lost | the stored 0 still holds at phase 1.5 and reads as a 1 at phase 2 | fails, the stored 0 flipped |
| no_column | dc_low_then_high.txt has no v(q_n) | fails, no column v(q_n) |
