* Behavioural ring and divider chain for the reference loop and the settling run

* Phase in cycles on 1 F integrators. The frequency is a cubic fit of the
* transistor ring's tuning curve in the lock band, in Hz about vmid. The
* divider integrates the same frequency from the release of rstb, and its first
* fb rising edge comes n ring cycles plus delay_cycles after release, as the
* preloaded transistor chain does. The gate at 0.75 n hides the edge that the
* sine would give at release. fb needs edges as sharp as the transistor
* divider's (about 10 ps), because the PFD's input threshold is not at vdd/2
* and a slow edge moves the locked phase. The 1e15 ohm leaks only give the
* integrators a DC path for the operating point.
.subckt ring_divider_model vdd vss en rstb vctrl p0 p180 fb
+ f0=5e9 k1=1.5e9 k2=0 k3=0 vmid=0.35 n=16 delay_cycles=0 cin=15f
Cin vctrl vss {cin}
Bfreq freq vss V = f0 + k1*(v(vctrl)-vmid) + k2*(v(vctrl)-vmid)*(v(vctrl)-vmid) + k3*(v(vctrl)-vmid)*(v(vctrl)-vmid)*(v(vctrl)-vmid)

Cring ring_phase vss 1
Rring ring_phase vss 1e15
Bring vss ring_phase I = (v(en) > 0.5*v(vdd)) ? v(freq) : 0
Bp0 p0 vss V = v(vdd)*0.5*(1 + tanh(12*sin(2*pi*v(ring_phase))))
Bp180 p180 vss V = v(vdd)*0.5*(1 - tanh(12*sin(2*pi*v(ring_phase))))

Ccount count vss 1
Rcount count vss 1e15
Bcount vss count I = (v(rstb) > 0.5*v(vdd)) ? v(freq) : 0
Bfb fb vss V = v(vdd)*0.25*(1 + tanh(100*sin(2*pi*(v(count) - delay_cycles)/n)))*(1 + tanh(40*(v(count) - 0.75*n)))
.ends ring_divider_model
