# $isunknown on a concatenation in Icarus

The reset test first checked every output with `$isunknown({mc, realign, ...})` and failed at once with every bit known. Icarus 13 returns 1 for that call on a concatenation even when no bit is x or z. The test now uses a reduction XOR compared with 1'bx, which is x exactly when some bit is x or z.
