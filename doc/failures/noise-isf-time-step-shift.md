# Kick shifts carry the time step's own phase error

With the kick charge cut to 6 % of q_max, the DCO bench at tt read kick_linearity = 1.91 instead of 2, and on the ideal tank the held centre tap (which no kick can move) read a sensitivity of 0.014 against 0. A kick's breakpoints force short time steps, and the trapezoidal rule's phase error, about 7e-4 of a radian a period at 9 ps steps, changes with them. Each kick therefore shifts the numerical phase by about a milliradian on its own, a few percent of a 6 % kick's real shift. A 10 ps cap made it worse.

Four null kicks of a millionth of the charge now measure that shift and it is taken off every kick, the kicks carry 8 % of q_max, and each line of crossings spans six periods. The ideal tank then reads the held centre tap at 0.005 and the linearity at 2.00.
