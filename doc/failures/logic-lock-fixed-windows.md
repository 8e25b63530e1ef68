# Slow relock with fixed lock windows

With the lock detector judging fixed 64-cycle windows, and asking every tap to toggle within the window, tb_digital relocked 4.5 to 7.7 us after a 10 us dropout, against 3 us. After the realignment tap 0 sat early for six windows while the other taps toggled and the loop was locked, and a window that started during the settling had to run out before the next one could pass.

Fix: the window is judged at the end of every 16-cycle part over the last 64 cycles, and a tap counts as toggling if it has changed within the last 512 running cycles. The ages are kept through a hold, so a tap that toggled before the dropout still counts. Relock is now 1.27 to 2.61 us, and a stuck tap still never locks in tb_lock, because it never toggles at all.
