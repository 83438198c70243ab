* dc ties of the clock generator's power-down flip-flops, running, for the hold and track benches
* At dc one latch of each flip-flop is closed, so it can settle either way. Hints were not
* enough: gmin stepping left f2 set at ff_hot and the whole circuit powered down. Each master
* and slave output sits at vss whenever pd is low, and two ties hold it there. A 1 mS source
* behind a 1e8 s low-pass acts at dc alone. It is gone in ngspice's transient fallback for
* the operating point, which then found the circuit powered down at ss_cold and 2.5 MS/s, so
* a 1 kohm resistor to vss holds each node as well; it draws no current while pd is low.
etm1 tm1 0 vol='-v(xdut.xclk.master1)'
rtm1 tm1 tm1f 1 noisy=0
ctm1 tm1f 0 1e8
gtm1 0 xdut.xclk.master1 tm1f 0 1m
etm2 tm2 0 vol='-v(xdut.xclk.master2)'
rtm2 tm2 tm2f 1 noisy=0
ctm2 tm2f 0 1e8
gtm2 0 xdut.xclk.master2 tm2f 0 1m
etf1 tf1 0 vol='-v(xdut.xclk.f1)'
rtf1 tf1 tf1f 1 noisy=0
ctf1 tf1f 0 1e8
gtf1 0 xdut.xclk.f1 tf1f 0 1m
etf2 tf2 0 vol='-v(xdut.xclk.f2)'
rtf2 tf2 tf2f 1 noisy=0
ctf2 tf2f 0 1e8
gtf2 0 xdut.xclk.f2 tf2f 0 1m
rtm1s xdut.xclk.master1 0 1k noisy=0
rtm2s xdut.xclk.master2 0 1k noisy=0
rtf1s xdut.xclk.f1 0 1k noisy=0
rtf2s xdut.xclk.f2 0 1k noisy=0
