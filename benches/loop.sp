Elbion conveyor loop, closed-loop response at the electrode

.param vset=0.7
.param rs=50k
.param ifar=60n
.param isink=0

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS AND REFERENCES
iota ib_ota 0 1u
icmp ib_cmp 0 1u
vsetsrc vsetsrc 0 dc {vset} ac 1
rset vsetsrc vset 1k
vrstsrc vrstsrc 0 2.0
rrst vrstsrc vrst 5k
vrefsrc vrefsrc 0 1.0
rref vrefsrc vref 10k

* CONTROLS
vrstctl rstsrc 0 {vdd}
rrstctl rstsrc rst 1k
vrstbctl rstbsrc 0 0
rrstbctl rstbsrc rstb 1k
vclk clksrc 0 0
rclk clksrc clk 100
ven ensrc 0 {vddd}
ren ensrc en 100
ccmp cmp 0 5f

* ELECTRODE
* An open pin is rs = 1 TOhm with isink standing for the test-current injector.
cpad we 0 1p
rsol we ele {rs}
cdl ele 0 100p
ifar ele 0 {ifar}
iinj we 0 {isink}

xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend

.control
save v(we)

ac dec 50 1 100meg
wrdata loop_60n.txt v(we)

alterparam ifar=600n
reset
ac dec 50 1 100meg
wrdata loop_600n.txt v(we)

alterparam ifar=2n
reset
ac dec 50 1 100meg
wrdata loop_2n.txt v(we)

alterparam ifar=20p
reset
ac dec 50 1 100meg
wrdata loop_20p.txt v(we)

alterparam rs=1e12
alterparam ifar=0
alterparam isink=120n
reset
ac dec 50 1 100meg
wrdata loop_open_120n.txt v(we)

alterparam isink=600n
reset
ac dec 50 1 100meg
wrdata loop_open_600n.txt v(we)
.endc

.end
