.subckt filter_model inp inn outp outn
* input transconductor behind its 2:1 capacitive attenuator
nin gip gin a1p a1n cell4
xcinsp inp gip cap_cmim w=20u l=20u
xcinsn inn gin cap_cmim w=20u l=20u
xcinhp gip 0 cap_cmim w=19.4u l=19.4u
xcinhn gin 0 cap_cmim w=19.4u l=19.4u
xrinp gip 0 0 rhigh w=0.5u l=367.5u
xrinn gin 0 0 rhigh w=0.5u l=367.5u

* three resonators, gm1 node a to node b, gm2 back and crossed
n1a a1p a1n b1p b1n cell6
n1b b1n b1p a1p a1n cell6
n2a a2p a2n b2p b2n cell6
n2b b2n b2p a2p a2n cell6
n3a a3p a3n b3p b3n cell6
n3b b3n b3p a3p a3n cell6

* end terminations behind the same attenuation
nterm1 t1p t1n a1p a1n cell2
xct1sp a1n t1p cap_cmim w=20u l=20u
xct1sn a1p t1n cap_cmim w=20u l=20u
xct1hp t1p 0 cap_cmim w=17.9u l=17.9u
xct1hn t1n 0 cap_cmim w=17.9u l=17.9u
xrt1p t1p 0 0 rhigh w=0.5u l=367.5u
xrt1n t1n 0 0 rhigh w=0.5u l=367.5u
nterm3 t3p t3n a3p a3n cell2
xct3sp a3n t3p cap_cmim w=20u l=20u
xct3sn a3p t3n cap_cmim w=20u l=20u
xct3hp t3p 0 cap_cmim w=17.9u l=17.9u
xct3hn t3n 0 cap_cmim w=17.9u l=17.9u
xrt3p t3p 0 0 rhigh w=0.5u l=367.5u
xrt3n t3n 0 0 rhigh w=0.5u l=367.5u

* dda sense gates, one pair on every node
cddaa1p a1p 0 {cdda}
cddaa1n a1n 0 {cdda}
cddaa2p a2p 0 {cdda}
cddaa2n a2n 0 {cdda}
cddaa3p a3p 0 {cdda}
cddaa3n a3n 0 {cdda}
cddab1p b1p 0 {cdda}
cddab1n b1n 0 {cdda}
cddab2p b2p 0 {cdda}
cddab2n b2n 0 {cdda}
cddab3p b3p 0 {cdda}
cddab3n b3n 0 {cdda}

* node capacitors as in the filter
xca1p1 a1p 0 cap_cmim w=52.63u l=52.63u
xca1p2 a1p 0 cap_cmim w=52.63u l=52.63u
xca1n1 a1n 0 cap_cmim w=52.63u l=52.63u
xca1n2 a1n 0 cap_cmim w=52.63u l=52.63u
xca2p a2p 0 cap_cmim w=70.0u l=70.0u
xca2n a2n 0 cap_cmim w=70.0u l=70.0u
xca3p1 a3p 0 cap_cmim w=52.63u l=52.63u
xca3p2 a3p 0 cap_cmim w=52.63u l=52.63u
xca3n1 a3n 0 cap_cmim w=52.63u l=52.63u
xca3n2 a3n 0 cap_cmim w=52.63u l=52.63u
xcb1p1 b1p 0 cap_cmim w=57.26u l=57.26u
xcb1p2 b1p 0 cap_cmim w=57.26u l=57.26u
xcb1n1 b1n 0 cap_cmim w=57.26u l=57.26u
xcb1n2 b1n 0 cap_cmim w=57.26u l=57.26u
xcb2p1 b2p 0 cap_cmim w=57.26u l=57.26u
xcb2p2 b2p 0 cap_cmim w=57.26u l=57.26u
xcb2n1 b2n 0 cap_cmim w=57.26u l=57.26u
xcb2n2 b2n 0 cap_cmim w=57.26u l=57.26u
xcb3p1 b3p 0 cap_cmim w=57.26u l=57.26u
xcb3p2 b3p 0 cap_cmim w=57.26u l=57.26u
xcb3n1 b3n 0 cap_cmim w=57.26u l=57.26u
xcb3n2 b3n 0 cap_cmim w=57.26u l=57.26u

* coupling capacitors
xcc12p a1p a2p cap_cmim w=28.3u l=28.3u
xcc12n a1n a2n cap_cmim w=28.3u l=28.3u
xcc23p a3p a2p cap_cmim w=28.3u l=28.3u
xcc23n a3n a2n cap_cmim w=28.3u l=28.3u

* estimated wire loads as in the filter
xpcc12p a2p 0 cparasitic c=25f
xpcc12n a2n 0 cparasitic c=25f
xpcc23p a2p 0 cparasitic c=25f
xpcc23n a2n 0 cparasitic c=25f
xpa1p a1p 0 cparasitic c=40f
xpa1n a1n 0 cparasitic c=40f
xpa2p a2p 0 cparasitic c=40f
xpa2n a2n 0 cparasitic c=40f
xpa3p a3p 0 cparasitic c=40f
xpa3n a3n 0 cparasitic c=40f
xpb1p b1p 0 cparasitic c=30f
xpb1n b1n 0 cparasitic c=30f
xpb2p b2p 0 cparasitic c=30f
xpb2n b2n 0 cparasitic c=30f
xpb3p b3p 0 cparasitic c=30f
xpb3n b3n 0 cparasitic c=30f

* output followers
nout a3p a3n outp outn follower
.ends filter_model
