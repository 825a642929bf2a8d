* CLOCK
* Every bench runs at the shortest period of its supply: 20 ns from 1.08 V and 40 ns from 0.75 V.
* Below 0.75 V (the 0.6 V read, the column model's records) it stays at 100 ns.
.param per={vdd < 0.75 ? 100n : vdd < 1.08 ? 40n : 20n}
.param tr={per/200}
