# Comparison inside a let expression

The first driver_settling run at typical reported settle_msb_ns = 0.11, although the crossing times printed by the same run showed the top plate entering the error band for the last time 1.17 ns after the edge. The bench took the later of two band crossings with `let settle = (thi > tlo ? thi : tlo) - tin`.

In an ngspice control line `>` is an output redirection, so the expression was cut short and the first operand was always used. A small deck confirmed it: the same `let` wrote its output to a file named after the right-hand operand.

The bench now picks the later crossing with an `if` block and writes every comparison with the word operators `gt`, `lt`, `le` and `eq`. The corrected typical run gave 1.16 ns.
