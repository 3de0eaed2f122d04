# Array bench: the replica search lost its state

The first run of benches/array.sp (`signoff sim signoff/unit_array.toml array --corner tt_27C_1v20`) printed replica_ua = 388.8 and an empty step_error_pct, with "vector overall is not available".

The bisection kept its bounds, and the deck its worst error, in vectors made by `let`. Each step runs `destroy all` before its operating point, which deletes those vectors with the plots, so the search never narrowed.

Every value that outlives an operating point is now a variable made by `set`. The same run then gave vreg = 0.7556 V with 400.0 uA in the replica and step_error_pct = 2.82.
