# Design failures met, with cause and fix

Each entry: what failed, in which run, why, and what changed. Newest last.

