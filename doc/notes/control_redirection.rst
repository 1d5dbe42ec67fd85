Comparisons in ngspice's control language
=========================================

A guard written as let live = vb > 0.5 & vb < 1.1 made ngspice read < as a redirection of
the input from a file named 1.1, and the guard was never computed. Comparisons in let use
gt, lt and and; in if they may keep their symbols.
