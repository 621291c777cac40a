* folded-cascode OTA, PMOS input, single-ended output

.subckt ota inp inn out ib vdd vss

* BIAS FROM IB
* ib takes the 10 uA reference from the bias block, every current below is a ratio of it
xmb0 ib ib vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.64p ad=3.04p ps=33.2u pd=16.8u                $ reference diode, same length and density as the sinks
xmb1 pd ib vss vss sg13_lv_nmos w=4.3u l=1.5u as=1.25p ad=1.25p ps=9.18u pd=9.18u                    $ about 3 uA into the pmos reference
xmpd pd pd vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u                      $ pmos reference, about 3 uA
xmb2 bp ib vss vss sg13_lv_nmos w=4u l=1.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u                      $ about 2 uA for the pmos cascode bias
xmbp bp bp vdd vdd sg13_lv_pmos w=0.4u l=1u as=0.116p ad=0.116p ps=1.38u pd=1.38u                    $ narrow diode, one vsd above the pmos cascodes
xmp2 bn pd vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u                      $ about 3 uA for the nmos cascode bias
xmbn bn bn vss vss sg13_lv_nmos w=0.6u l=3u as=0.174p ad=0.174p ps=1.78u pd=1.78u                    $ long diode, one vds above the nmos cascodes

* INPUT PAIR AND TAIL
xmt tail pd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=17.2p ad=15.2p ps=103u pd=83u                  $ 100 uA tail, about 37 times the pmos reference
xm1 fa inp tail tail sg13_lv_pmos w=96u l=0.3u ng=8 as=20.6p ad=18.2p ps=123u pd=99u                 $ weak inversion for gm, body on the tail
xm2 fb inn tail tail sg13_lv_pmos w=96u l=0.3u ng=8 as=20.6p ad=18.2p ps=123u pd=99u                 $ matched to xm1

* FOLDING SINKS
xmna fa ib vss vss sg13_lv_nmos w=80u l=1.5u ng=4 as=19.2p ad=15.2p ps=122u pd=81.5u                 $ 72 uA, long for output resistance
xmnb fb ib vss vss sg13_lv_nmos w=80u l=1.5u ng=4 as=19.2p ad=15.2p ps=122u pd=81.5u                 $ matched to xmna

* CASCODES
xmca mg bn fa vss sg13_lv_nmos w=12u l=0.5u ng=2 as=3.48p ad=2.28p ps=25.2u pd=12.8u                 $ 21 uA, short so the fold-node pole stays high
xmcb out bn fb vss sg13_lv_nmos w=12u l=0.5u ng=2 as=3.48p ad=2.28p ps=25.2u pd=12.8u                $ matched to xmca
xm9 mg bp pa vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.76p ad=4.56p ps=37.9u pd=25.5u                  $ wide for a low vsd at the top of the swing
xm10 out bp pb vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.76p ad=4.56p ps=37.9u pd=25.5u                $ matched to xm9

* OUTPUT MIRROR
xm7 pa mg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=3.04p ps=33.2u pd=16.8u                 $ short, its gate load sets the mirror pole
xm8 pb mg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.64p ad=3.04p ps=33.2u pd=16.8u                 $ matched to xm7

.ends ota
