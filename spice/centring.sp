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
Ntail tail nb vss vss nmos_rvt l=40n nfin=2 nf=4                  $ twice the diode, sets gm at about 0.56 uS at tt
Nina da vctrl tail vss nmos_lvt l=40n nfin=2 nf=4                 $ low threshold, keeps the tail saturated at ff
Ninb db vref tail vss nmos_lvt l=40n nfin=2 nf=4                  $ matches the other input

* loads and output mirrors
* Each side's current reaches the output through a 4:1 mirror, which divides gm
* by four while the branches stay well above the hot leakage. The output
* devices saturate within a few Vt of the rails, so vcentre reaches 0.03 to
* vdd - 0.03 V.
Npda da da vdd vdd pmos_rvt l=40n nfin=2 nf=4                     $ diode, four times the output
Npdb db db vdd vdd pmos_rvt l=40n nfin=2 nf=4                     $ diode, four times the output
Npout ota da vdd vdd pmos_rvt l=40n nfin=2 nf=1                   $ sources a quarter of the vctrl side
Npm nm db vdd vdd pmos_rvt l=40n nfin=2 nf=1                      $ a quarter of the vref side
Nnm nm nm vss vss nmos_rvt l=40n nfin=2 nf=1                      $ diode, 1:1
Nnout ota nm vss vss nmos_rvt l=40n nfin=2 nf=1                   $ sinks it
Npaoff da eni vdd vdd pmos_rvt l=40n nfin=1 nf=1                  $ turns the mirrors off in standby
Npboff db eni vdd vdd pmos_rvt l=40n nfin=1 nf=1                  $ turns the mirrors off in standby
Nnmoff nm enb vss vss nmos_rvt l=40n nfin=1 nf=1                  $ turns the mirror off in standby

* output switch and capacitor
* The capacitor puts the crossover, gm K_c / (2 pi C K_v), at 29 to 52 kHz over
* the corners, under a hundredth of the main loop's bandwidth.
Nswn ota con vcentre vss nmos_rvt l=80n nfin=1 nf=1               $ long and narrow, carries at most 50 nA and leaks little while held
Nswp ota conb vcentre vdd pmos_rvt l=80n nfin=1 nf=1              $ as the NMOS
Cint vcentre vss {5p*cap_factor}

* preset to vdd/2
* The divider draws about 35 uA, so it is powered only while preset is asserted.
* The switches onto the capacitor set most of the preset time (0.35 us from a
* rail at ss), and a wider pair would leak more onto vcentre while held.
Nprep ptop presetb vdd vdd pmos_lvt l=20n nfin=2 nf=4             $ small against the divider
Rpreset1 ptop ptap {10k*res_factor}
Rpreset2 ptap pbottom {10k*res_factor}
Npren pbottom preseti vss vss nmos_lvt l=20n nfin=2 nf=4          $ small against the divider
Nprsn ptap preseti vcentre vss nmos_rvt l=40n nfin=2 nf=2         $ most of the 0.8 nA held leakage at 125 C
Nprsp ptap presetb vcentre vdd pmos_rvt l=40n nfin=2 nf=2         $ as the NMOS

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
.ends centring
