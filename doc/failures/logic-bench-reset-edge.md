# Reset without an edge in the logic bench

The first case of the logic bench reported m = 0 and a mean y of -13 at F = 0.93, while later cases passed. The bench declared reset high at time 0, so the asynchronous `posedge reset` never fired and every register stayed unknown for the whole case. The bench now starts with reset low and raises it, and its top-level case fails on any unknown output bit.
