# Divider: counter masters disturbed the storage nodes they sampled

The Johnson feedback took j2's complement straight from its slave storage node into j0's master pass
gate, and the half-flag toggle mux took h's complement the same way. When the master opened, its node
shared charge with the storage node, which dipped by up to 0.5 V before the keeper restored it
(schematic, tt, ss and ff, 1.94 GHz). The output inverters held, but the margin to their threshold was
small at ss.

Both now come from small inverters on j2 and h, so no master samples another flop's storage node, and
the dips are under 0.25 V.
