* kahcds bench pixel: source follower, floating diffusion and column line

.subckt pixel col px_rst px_tx vpix vfd vss qsig=0 tx_len=60n follower_width=20u

* FLOATING DIFFUSION
* About 100 uV per electron. Reset, transfer and their charge injection are
* bench models, not pixel transistors.
cfd fd vss 1.6f
srst fd vfd px_rst vss pixel_reset
.model pixel_reset sw vt={vdd/2} vh=0.1 ron=5k roff=1e13
erst rst_hi vss px_rst vss {vpix/vdd}
crst rst_hi fd 0.05f
etx tx_hi vss px_tx vss {vpix/vdd}
ctx tx_hi fd 0.05f
btx fd vss i={qsig/tx_len}*0.5*(1+tanh(20*(v(px_tx)-vdd/2)))

* SOURCE FOLLOWER AND SELECT
* The diffusion floats while the column is sampled, so it follows the column through the
* follower's Cgs and the column settles slower than 2 pF over gm. A 20 um follower gives the
* column the 12 ns time constant that the sampling schedule needs; its gate then dominates the
* diffusion, so this bench pixel's conversion gain is well below 100 uV per electron.
xsf vpix fd sfo vss sg13_hv_nmos w={follower_width} l=0.45u as={0.3u*follower_width} ad={0.3u*follower_width} ps={2*follower_width+0.6u} pd={2*follower_width+0.6u}    $ column time constant 12 ns, see below
xsel sfo vpix col vss sg13_hv_nmos w=5u l=0.45u as=1.5p ad=1.5p ps=10.6u pd=10.6u  $ select held on
xline col vss cparasitic c=2p
.ends pixel
