* folded-cascode OTA, PMOS input, gain-boosted cascodes, single-ended output

.subckt ota inp inn out ib vdd vss

* BIAS FROM IB
* ib takes 10 uA from the bias block, every current below is a ratio of it
xmb0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=1.9p ps=21.16u pd=10.76u                                    $ reference diode, 5 um fingers like the sinks
xmb1 pdc ib vss vss sg13_lv_nmos w=5u l=1u as=1.45p ad=1.45p ps=10.58u pd=10.58u                                       $ one finger, 4.5 uA into the pmos reference
xmb1c pd bn pdc vss sg13_lv_nmos w=5u l=0.3u as=1.45p ad=1.45p ps=10.58u pd=10.58u                                     $ holds xmb1 at the sinks' vds, so tail and sinks track
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u                                        $ pmos reference, one 4 um finger of the tail
xmb2 bp ib vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u                                          $ about 1.8 uA for the pmos cascode bias
xmbp bp bp vdd vdd sg13_lv_pmos w=0.4u l=1u as=0.116p ad=0.116p ps=1.38u pd=1.38u                                      $ narrow diode, leaves the mirror 0.11 to 0.16 V of vsd
xmp2 bn bp vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u                                     $ 2.2 uA for bn, from bp so that the bias starts from zero
xmbn bn bn vss vss sg13_lv_nmos w=0.6u l=3u as=0.174p ad=0.174p ps=1.78u pd=1.78u                                      $ long diode, a vgs above the fold reference
xmfx vdd bn fr vss sg13_lv_nmos w=0.8u l=1.2u as=0.232p ad=0.232p ps=2.18u pd=2.18u                                    $ follower, fold reference fr at 0.12 to 0.17 V
xmfy fr ib vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u                                          $ about 1.8 uA for the follower
xcf vdd fr vdd vdd sg13_lv_pmos w=10u l=5u ng=2 as=1.45p ad=2.9p ps=10.58u pd=21.16u                                  $ about 0.7 pF, holds fr while the booster tails swing

* INPUT PAIR AND TAIL
xmt tail pd vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=12.96p ad=12.16p ps=78.48u pd=70.08u                            $ 74 uA at tt, 16 fingers of the reference
xm1 fa inp tail tail sg13_lv_pmos w=192u l=0.2u ng=24 as=38.08p ad=36.48p ps=217.52u pd=201.12u                        $ weak inversion for gm, 8 um fingers, body on the tail
xm2 fb inn tail tail sg13_lv_pmos w=192u l=0.2u ng=24 as=38.08p ad=36.48p ps=217.52u pd=201.12u                        $ matched to xm1

* FOLDING SINKS
* 18 fingers against the tail's 16, so each sink carries more than the whole tail at every corner
xmna fa ib vss vss sg13_lv_nmos w=90u l=1u ng=18 as=18.1p ad=17.1p ps=107.24u pd=96.84u                                $ 80 uA at tt, vdsat near 0.1 V
xmnb fb ib vss vss sg13_lv_nmos w=90u l=1u ng=18 as=18.1p ad=17.1p ps=107.24u pd=96.84u                                $ matched to xmna

* NMOS CASCODES
xmca mg ga fa vss sg13_lv_nmos w=48u l=0.3u ng=8 as=10.32p ad=9.12p ps=63.44u pd=51.04u                                $ 43 uA, wide for a low vgs and vdsat at out = 0.30 V
xmcb out gb fb vss sg13_lv_nmos w=48u l=0.3u ng=8 as=10.32p ad=9.12p ps=63.44u pd=51.04u                               $ matched to xmca

* NMOS CASCODE BOOSTERS
* Each holds its fold node at fr. The pair's body is on vdd: the raised threshold leaves the
* output device about 0.2 V of vsd above the cascode gate.
xata ta pd vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u                                      $ 9 uA, the booster stays faster than the loop
xaa1 da fr ta vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u                                         $ booster pair
xaa2 ga fa ta vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u                                         $ matched to xaa1
xaa3 da da vss vss sg13_lv_nmos w=0.7u l=1.4u as=0.203p ad=0.203p ps=1.98u pd=1.98u                                    $ long narrow load, same area as 1/1 um, half the gds
xaa4 ga da vss vss sg13_lv_nmos w=0.7u l=1.4u as=0.203p ad=0.203p ps=1.98u pd=1.98u                                    $ matched to xaa3
xatb tb pd vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u                                      $ same as xata
xab1 db fr tb vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u                                         $ booster pair
xab2 gb fb tb vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u                                         $ matched to xab1
xab3 db db vss vss sg13_lv_nmos w=0.7u l=1.4u as=0.203p ad=0.203p ps=1.98u pd=1.98u                                    $ same as xaa3
xab4 gb db vss vss sg13_lv_nmos w=0.7u l=1.4u as=0.203p ad=0.203p ps=1.98u pd=1.98u                                    $ matched to xab3

* PMOS CASCODES AND MIRROR
xm9 mg bp pa vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=5.76p ad=4.56p ps=37.92u pd=25.52u                                  $ short, the mirror node mg stays fast
xm10 out gp pb pb sg13_lv_pmos w=48u l=0.2u ng=8 as=10.32p ad=9.12p ps=63.44u pd=51.04u                                $ short and wide, stays saturated at out = 0.80 V on 1.08 V
xm7 pa mg vdd vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=7.68p ad=6.08p ps=49.92u pd=33.52u                                 $ short, its gate load sets the mirror pole
xm8 pb mg vdd vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=7.68p ad=6.08p ps=49.92u pd=33.52u                                 $ matched to xm7

* PMOS CASCODE BOOSTER
* It holds pb at pa. Its output po drives xm10 through a follower, which lifts po a vgs above gp
* and gives the nmos pair room to work at the top of the output swing.
xpt tp ib vss vss sg13_lv_nmos w=4.4u l=1u as=1.276p ad=1.276p ps=9.38u pd=9.38u                                       $ 4 uA tail
xpp1 dp pa tp vss sg13_lv_nmos w=2u l=1u ng=4 as=0.48p ad=0.38p ps=4.92u pd=3.52u                                     $ long for a small offset, small gates keep pa, pb and the booster fast
xpp2 po pb tp vss sg13_lv_nmos w=2u l=1u ng=4 as=0.48p ad=0.38p ps=4.92u pd=3.52u                                     $ matched to xpp1
xpp3 dp dp vdd vdd sg13_lv_pmos w=16u l=0.5u as=4.64p ad=4.64p ps=32.58u pd=32.58u                                     $ wide load, low vsg keeps xpp1 out of triode
xpp4 po dp vdd vdd sg13_lv_pmos w=16u l=0.5u as=4.64p ad=4.64p ps=32.58u pd=32.58u                                     $ matched to xpp3
xpf vdd po gp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u                                $ wide follower, its low vgs brings po down toward dp
xpfs gp ib vss vss sg13_lv_nmos w=5u l=1u as=1.45p ad=1.45p ps=10.58u pd=10.58u                                        $ 4.5 uA for the follower

.ends ota
