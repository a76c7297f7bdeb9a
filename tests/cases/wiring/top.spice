* analog top with every port that the table names
.subckt safiq_top vdd vss ref psel plow band0 band1
+ band2 clk_p fb div2
.ends safiq_top
