* conversion clock, 1.4 MHz
.param tclk=714.2857n
.csparam tclk={tclk}
