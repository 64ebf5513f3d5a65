* centring: OTA-C integrator that moves vcentre until vctrl sits at vdd/2
.subckt centring vdd vss en hold preset vctrl vcentre

* enable, hold and preset inputs
xenb vss vdd en enb INVx1_ASAP7_75t_R
xeni vss vdd enb eni INVx1_ASAP7_75t_R
xholdb vss vdd hold holdb INVx1_ASAP7_75t_R
xpresetb vss vdd preset presetb INVx1_ASAP7_75t_R
xpreseti vss vdd presetb preseti INVx1_ASAP7_75t_R

* output switch drive, closed only while enabled and not held
Nconbp1 conb eni vdd vdd pmos_lvt l=20n nfin=2 nf=1               $ minimum, static
Nconbp2 conb holdb vdd vdd pmos_lvt l=20n nfin=2 nf=1             $ minimum, static
Nconbn1 conb eni con_a vss nmos_lvt l=20n nfin=1 nf=1             $ minimum, static
Nconbn2 con_a holdb vss vss nmos_lvt l=20n nfin=1 nf=1            $ minimum, static
Nconp con conb vdd vdd pmos_lvt l=20n nfin=2 nf=1                 $ minimum, static
Nconn con conb vss vss nmos_lvt l=20n nfin=1 nf=1                 $ minimum, static

* reference
* The string is switched at both ends with equal devices, so vref stays at vdd/2.
Nrefp rtop enb vdd vdd pmos_rvt l=20n nfin=2 nf=1                 $ tens of kilohms, negligible against the string
Rref1 rtop vref {3meg*res_factor}                                 $ about 0.1 uA
Rref2 vref rbottom {3meg*res_factor}
Nrefn rbottom eni vss vss nmos_rvt l=20n nfin=2 nf=1              $ tens of kilohms, negligible against the string

* bias
* The level shift takes a second threshold off the resistor's voltage, so the
* current rises at hot and falls at cold. gm goes as I/T in weak inversion, so
* this holds its spread over the corners to about 1.5.
Nbiasp btop enb vdd vdd pmos_rvt l=20n nfin=2 nf=1                $ switch
Nbiasl blevel blevel btop vdd pmos_rvt l=40n nfin=2 nf=2          $ diode, level shift
Rbias blevel nb {5.1meg*res_factor}                               $ about 50 nA, for a 100 nA tail
Nbiasd nb nb vss vss nmos_rvt l=40n nfin=2 nf=2                   $ diode, half the tail
Nbiasoff nb enb vss vss nmos_rvt l=40n nfin=1 nf=1                $ holds the tail off in standby

* input pair, vctrl against vref
Ntail tail nb vss vss nmos_rvt l=40n nfin=2 nf=4                  $ twice the diode
Nina da vctrl tail vss nmos_lvt l=40n nfin=2 nf=4                 $ low threshold, keeps the tail saturated at ff
Ninb db vref tail vss nmos_lvt l=40n nfin=2 nf=4                  $ matches the other input

* loads and output mirrors
* Each side's current reaches the output through an 8:1 mirror, which divides
* gm by eight (about 0.28 uS at tt) while the branches stay well above the hot
* leakage. A faster integrator moves vcentre enough during a supply ramp that
* the loop's error grows, to 5.05 ps at ss with 4:1. The output devices
* saturate within a few Vt of the rails, so vcentre reaches 0.03 to
* vdd - 0.03 V.
Npda da da vdd vdd pmos_rvt l=40n nfin=2 nf=8                     $ diode, eight times the output
Npdb db db vdd vdd pmos_rvt l=40n nfin=2 nf=8                     $ diode, eight times the output
Npout ota da vdd vdd pmos_rvt l=40n nfin=2 nf=1                   $ sources a quarter of the vctrl side
Npm nm db vdd vdd pmos_rvt l=40n nfin=2 nf=1                      $ a quarter of the vref side
Nnm nm nm vss vss nmos_rvt l=40n nfin=2 nf=1                      $ diode, 1:1
Nnout ota nm vss vss nmos_rvt l=40n nfin=2 nf=1                   $ sinks it
* The mirrors are off whenever the output switch is open, held as well as in
* standby, so the output node is left to its keeper and not driven to a rail.
Npaoff da con vdd vdd pmos_rvt l=40n nfin=1 nf=1                  $ turns the mirrors off while open
Npboff db con vdd vdd pmos_rvt l=40n nfin=1 nf=1                  $ turns the mirrors off while open
Nnmoff nm conb vss vss nmos_rvt l=40n nfin=1 nf=1                 $ turns the mirror off while open

* output switch and capacitor
* The capacitor puts the crossover, gm K_c / (2 pi C K_v), at 29 to 52 kHz over
* the corners, under a hundredth of the main loop's bandwidth.
Nswn ota con vcentre vss nmos_rvt l=80n nfin=1 nf=1               $ long and narrow, carries at most 50 nA, 5 pA open at vdd/8 and ss
Nswp ota conb vcentre vdd pmos_sram l=80n nfin=1 nf=1             $ high threshold, 7 pA open at 7/8 vdd and ss, where rvt leaks 18 pA
Cint vcentre vss {5p*cap_factor}

* output keeper
* While the switch is open the output node is held at vdd/2, so both halves of
* the switch see no more than vcentre's distance from vdd/2 and stay reverse
* biased. It opens with the switch's closing, so the OTA never drives it.
Nokeepp okeep_top con vdd vdd pmos_rvt l=20n nfin=1 nf=1          $ minimum, against 10 M
Rokeeptop okeep_top ota {10meg*res_factor}                        $ 6 M at ss against the off mirrors, within 5 mV; 30 nA
Rokeepbottom ota okeep_bottom {10meg*res_factor}
Nokeepn okeep_bottom conb vss vss nmos_rvt l=20n nfin=1 nf=1      $ minimum, against 10 M

* preset to vdd/2
* The divider draws about 140 uA, so it is powered only while preset is
* asserted. Its rvt switches leak little into the tap once open, where the
* keeper holds it. The switch onto vcentre is an n and a p device in series,
* the n on vcentre's side. Near the top of the range the n device is off by
* about half the supply, since the series node stays well below vcentre, and
* near the bottom the p device is, so neither end leaks through a channel that
* is barely off. vcentre sees only the n device's drain leakage (7 to 9 pA a
* fin at 7/8 vdd).
* The two fins of the n device set the preset time (0.33 us from a rail at ss
* and -40 C) against that leakage.
Nprep ptop presetb vdd vdd pmos_rvt l=20n nfin=3 nf=10            $ about 4 % of the divider at ss, more fins than the n switch for a tap within 4 mV of vdd/2
Rpreset1 ptop ptap {2.5k*res_factor}
Rpreset2 ptap pbottom {2.5k*res_factor}
Npren pbottom preseti vss vss nmos_rvt l=20n nfin=3 nf=8          $ about 4 % of the divider at ss
Nprsn pseries preseti vcentre vss nmos_slvt l=20n nfin=2 nf=1     $ about 6.5 k at ss, 2 fins of drain leakage on vcentre
Nprsp ptap presetb pseries vdd pmos_lvt l=20n nfin=3 nf=4         $ about 2.3 k at ss, lvt rather than slvt, which leaks 100 pA open at vdd/8

* tap keeper
* Without the divider the tap would float toward whichever of its off power
* switches leaks more, so it is held at vdd/2 while preset is released.
Nptkeepp pkeep_top preseti vdd vdd pmos_rvt l=20n nfin=1 nf=1     $ minimum, against 2 M
Rptkeeptop pkeep_top ptap {2meg*res_factor}                       $ 1.2 M at ss against the off rvt switches; 0.15 uA
Rptkeepbottom ptap pkeep_bottom {2meg*res_factor}
Nptkeepn pkeep_bottom presetb vss vss nmos_rvt l=20n nfin=1 nf=1  $ minimum, against 2 M

* wire loads
Cw1 enb vss {wire_cap}
Cw2 eni vss {wire_cap}
Cw3 holdb vss {wire_cap}
Cw4 presetb vss {wire_cap}
Cw5 preseti vss {wire_cap}
Cw6 con_a vss {wire_cap}
Cw7 con vss {wire_cap}
Cw8 conb vss {wire_cap}
Cw9 rtop vss {wire_cap}
Cw10 vref vss {wire_cap}
Cw11 rbottom vss {wire_cap}
Cw12 btop vss {wire_cap}
Cw13 blevel vss {wire_cap}
Cw14 nb vss {wire_cap}
Cw15 tail vss {wire_cap}
Cw16 da vss {wire_cap}
Cw17 db vss {wire_cap}
Cw18 nm vss {wire_cap}
Cw19 ota vss {wire_cap}
Cw20 ptop vss {wire_cap}
Cw21 ptap vss {wire_cap}
Cw22 pbottom vss {wire_cap}
Cw23 okeep_top vss {wire_cap}
Cw24 okeep_bottom vss {wire_cap}
Cw25 pkeep_top vss {wire_cap}
Cw26 pkeep_bottom vss {wire_cap}
Cw27 pseries vss {wire_cap}
.ends centring
