desfuse native unstable bits, 50 cells over supply and temperature

* supply through package resistance; the population draws 0.5 mA, five rows' worth,
* so VDDA is taken straight from VDD instead of through the header
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg VDDA 0.5

* host reference, 2 uA with 10 Mohm and 0.5 pF
iref_host 0 IREF 2u
rref IREF 0 10meg
cref IREF 0 0.5p

* controls from the sequencer's buffers, through 1 kohm
ron VDDA ON 1k
rtmag0 VDDA TMAG_A0 1k
rtmag1 TMAG_A1 0 1k
rtmag2 TMAG_A2 0 1k
rtp TP 0 1k
rtn TN 0 1k

xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP VTN desfuse_tiltdac
cbias_ok BIAS_OK 0 5f

* cell population, each with its restore stage on its own pulled-up column pair
xcell0 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O0A O0B desfuse_cell
xrst0 VDDA 0 O0A O0B ON CP0 CN0 desfuse_restore
rcp0 VDDA CP0 100k
rcn0 VDDA CN0 100k
xcell1 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O1A O1B desfuse_cell
xrst1 VDDA 0 O1A O1B ON CP1 CN1 desfuse_restore
rcp1 VDDA CP1 100k
rcn1 VDDA CN1 100k
xcell2 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O2A O2B desfuse_cell
xrst2 VDDA 0 O2A O2B ON CP2 CN2 desfuse_restore
rcp2 VDDA CP2 100k
rcn2 VDDA CN2 100k
xcell3 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O3A O3B desfuse_cell
xrst3 VDDA 0 O3A O3B ON CP3 CN3 desfuse_restore
rcp3 VDDA CP3 100k
rcn3 VDDA CN3 100k
xcell4 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O4A O4B desfuse_cell
xrst4 VDDA 0 O4A O4B ON CP4 CN4 desfuse_restore
rcp4 VDDA CP4 100k
rcn4 VDDA CN4 100k
xcell5 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O5A O5B desfuse_cell
xrst5 VDDA 0 O5A O5B ON CP5 CN5 desfuse_restore
rcp5 VDDA CP5 100k
rcn5 VDDA CN5 100k
xcell6 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O6A O6B desfuse_cell
xrst6 VDDA 0 O6A O6B ON CP6 CN6 desfuse_restore
rcp6 VDDA CP6 100k
rcn6 VDDA CN6 100k
xcell7 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O7A O7B desfuse_cell
xrst7 VDDA 0 O7A O7B ON CP7 CN7 desfuse_restore
rcp7 VDDA CP7 100k
rcn7 VDDA CN7 100k
xcell8 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O8A O8B desfuse_cell
xrst8 VDDA 0 O8A O8B ON CP8 CN8 desfuse_restore
rcp8 VDDA CP8 100k
rcn8 VDDA CN8 100k
xcell9 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O9A O9B desfuse_cell
xrst9 VDDA 0 O9A O9B ON CP9 CN9 desfuse_restore
rcp9 VDDA CP9 100k
rcn9 VDDA CN9 100k
xcell10 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O10A O10B desfuse_cell
xrst10 VDDA 0 O10A O10B ON CP10 CN10 desfuse_restore
rcp10 VDDA CP10 100k
rcn10 VDDA CN10 100k
xcell11 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O11A O11B desfuse_cell
xrst11 VDDA 0 O11A O11B ON CP11 CN11 desfuse_restore
rcp11 VDDA CP11 100k
rcn11 VDDA CN11 100k
xcell12 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O12A O12B desfuse_cell
xrst12 VDDA 0 O12A O12B ON CP12 CN12 desfuse_restore
rcp12 VDDA CP12 100k
rcn12 VDDA CN12 100k
xcell13 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O13A O13B desfuse_cell
xrst13 VDDA 0 O13A O13B ON CP13 CN13 desfuse_restore
rcp13 VDDA CP13 100k
rcn13 VDDA CN13 100k
xcell14 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O14A O14B desfuse_cell
xrst14 VDDA 0 O14A O14B ON CP14 CN14 desfuse_restore
rcp14 VDDA CP14 100k
rcn14 VDDA CN14 100k
xcell15 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O15A O15B desfuse_cell
xrst15 VDDA 0 O15A O15B ON CP15 CN15 desfuse_restore
rcp15 VDDA CP15 100k
rcn15 VDDA CN15 100k
xcell16 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O16A O16B desfuse_cell
xrst16 VDDA 0 O16A O16B ON CP16 CN16 desfuse_restore
rcp16 VDDA CP16 100k
rcn16 VDDA CN16 100k
xcell17 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O17A O17B desfuse_cell
xrst17 VDDA 0 O17A O17B ON CP17 CN17 desfuse_restore
rcp17 VDDA CP17 100k
rcn17 VDDA CN17 100k
xcell18 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O18A O18B desfuse_cell
xrst18 VDDA 0 O18A O18B ON CP18 CN18 desfuse_restore
rcp18 VDDA CP18 100k
rcn18 VDDA CN18 100k
xcell19 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O19A O19B desfuse_cell
xrst19 VDDA 0 O19A O19B ON CP19 CN19 desfuse_restore
rcp19 VDDA CP19 100k
rcn19 VDDA CN19 100k
xcell20 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O20A O20B desfuse_cell
xrst20 VDDA 0 O20A O20B ON CP20 CN20 desfuse_restore
rcp20 VDDA CP20 100k
rcn20 VDDA CN20 100k
xcell21 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O21A O21B desfuse_cell
xrst21 VDDA 0 O21A O21B ON CP21 CN21 desfuse_restore
rcp21 VDDA CP21 100k
rcn21 VDDA CN21 100k
xcell22 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O22A O22B desfuse_cell
xrst22 VDDA 0 O22A O22B ON CP22 CN22 desfuse_restore
rcp22 VDDA CP22 100k
rcn22 VDDA CN22 100k
xcell23 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O23A O23B desfuse_cell
xrst23 VDDA 0 O23A O23B ON CP23 CN23 desfuse_restore
rcp23 VDDA CP23 100k
rcn23 VDDA CN23 100k
xcell24 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O24A O24B desfuse_cell
xrst24 VDDA 0 O24A O24B ON CP24 CN24 desfuse_restore
rcp24 VDDA CP24 100k
rcn24 VDDA CN24 100k
xcell25 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O25A O25B desfuse_cell
xrst25 VDDA 0 O25A O25B ON CP25 CN25 desfuse_restore
rcp25 VDDA CP25 100k
rcn25 VDDA CN25 100k
xcell26 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O26A O26B desfuse_cell
xrst26 VDDA 0 O26A O26B ON CP26 CN26 desfuse_restore
rcp26 VDDA CP26 100k
rcn26 VDDA CN26 100k
xcell27 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O27A O27B desfuse_cell
xrst27 VDDA 0 O27A O27B ON CP27 CN27 desfuse_restore
rcp27 VDDA CP27 100k
rcn27 VDDA CN27 100k
xcell28 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O28A O28B desfuse_cell
xrst28 VDDA 0 O28A O28B ON CP28 CN28 desfuse_restore
rcp28 VDDA CP28 100k
rcn28 VDDA CN28 100k
xcell29 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O29A O29B desfuse_cell
xrst29 VDDA 0 O29A O29B ON CP29 CN29 desfuse_restore
rcp29 VDDA CP29 100k
rcn29 VDDA CN29 100k
xcell30 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O30A O30B desfuse_cell
xrst30 VDDA 0 O30A O30B ON CP30 CN30 desfuse_restore
rcp30 VDDA CP30 100k
rcn30 VDDA CN30 100k
xcell31 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O31A O31B desfuse_cell
xrst31 VDDA 0 O31A O31B ON CP31 CN31 desfuse_restore
rcp31 VDDA CP31 100k
rcn31 VDDA CN31 100k
xcell32 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O32A O32B desfuse_cell
xrst32 VDDA 0 O32A O32B ON CP32 CN32 desfuse_restore
rcp32 VDDA CP32 100k
rcn32 VDDA CN32 100k
xcell33 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O33A O33B desfuse_cell
xrst33 VDDA 0 O33A O33B ON CP33 CN33 desfuse_restore
rcp33 VDDA CP33 100k
rcn33 VDDA CN33 100k
xcell34 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O34A O34B desfuse_cell
xrst34 VDDA 0 O34A O34B ON CP34 CN34 desfuse_restore
rcp34 VDDA CP34 100k
rcn34 VDDA CN34 100k
xcell35 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O35A O35B desfuse_cell
xrst35 VDDA 0 O35A O35B ON CP35 CN35 desfuse_restore
rcp35 VDDA CP35 100k
rcn35 VDDA CN35 100k
xcell36 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O36A O36B desfuse_cell
xrst36 VDDA 0 O36A O36B ON CP36 CN36 desfuse_restore
rcp36 VDDA CP36 100k
rcn36 VDDA CN36 100k
xcell37 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O37A O37B desfuse_cell
xrst37 VDDA 0 O37A O37B ON CP37 CN37 desfuse_restore
rcp37 VDDA CP37 100k
rcn37 VDDA CN37 100k
xcell38 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O38A O38B desfuse_cell
xrst38 VDDA 0 O38A O38B ON CP38 CN38 desfuse_restore
rcp38 VDDA CP38 100k
rcn38 VDDA CN38 100k
xcell39 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O39A O39B desfuse_cell
xrst39 VDDA 0 O39A O39B ON CP39 CN39 desfuse_restore
rcp39 VDDA CP39 100k
rcn39 VDDA CN39 100k
xcell40 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O40A O40B desfuse_cell
xrst40 VDDA 0 O40A O40B ON CP40 CN40 desfuse_restore
rcp40 VDDA CP40 100k
rcn40 VDDA CN40 100k
xcell41 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O41A O41B desfuse_cell
xrst41 VDDA 0 O41A O41B ON CP41 CN41 desfuse_restore
rcp41 VDDA CP41 100k
rcn41 VDDA CN41 100k
xcell42 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O42A O42B desfuse_cell
xrst42 VDDA 0 O42A O42B ON CP42 CN42 desfuse_restore
rcp42 VDDA CP42 100k
rcn42 VDDA CN42 100k
xcell43 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O43A O43B desfuse_cell
xrst43 VDDA 0 O43A O43B ON CP43 CN43 desfuse_restore
rcp43 VDDA CP43 100k
rcn43 VDDA CN43 100k
xcell44 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O44A O44B desfuse_cell
xrst44 VDDA 0 O44A O44B ON CP44 CN44 desfuse_restore
rcp44 VDDA CP44 100k
rcn44 VDDA CN44 100k
xcell45 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O45A O45B desfuse_cell
xrst45 VDDA 0 O45A O45B ON CP45 CN45 desfuse_restore
rcp45 VDDA CP45 100k
rcn45 VDDA CN45 100k
xcell46 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O46A O46B desfuse_cell
xrst46 VDDA 0 O46A O46B ON CP46 CN46 desfuse_restore
rcp46 VDDA CP46 100k
rcn46 VDDA CN46 100k
xcell47 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O47A O47B desfuse_cell
xrst47 VDDA 0 O47A O47B ON CP47 CN47 desfuse_restore
rcp47 VDDA CP47 100k
rcn47 VDDA CN47 100k
xcell48 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O48A O48B desfuse_cell
xrst48 VDDA 0 O48A O48B ON CP48 CN48 desfuse_restore
rcp48 VDDA CP48 100k
rcn48 VDDA CN48 100k
xcell49 VDDA 0 VBP VBPC VBN VBNC VBST VTP VTN ON TP TN O49A O49B desfuse_cell
xrst49 VDDA 0 O49A O49B ON CP49 CN49 desfuse_restore
rcp49 VDDA CP49 100k
rcn49 VDDA CN49 100k

* nulling loop for the thresholds, 1 uA per mV of imbalance while vnull is 1
vnull null 0 dc 0
bnull0 0 xcell0.in1 i=v(null)*1e-3*(v(xcell0.in2)-v(xcell0.in1))
bnull1 0 xcell1.in1 i=v(null)*1e-3*(v(xcell1.in2)-v(xcell1.in1))
bnull2 0 xcell2.in1 i=v(null)*1e-3*(v(xcell2.in2)-v(xcell2.in1))
bnull3 0 xcell3.in1 i=v(null)*1e-3*(v(xcell3.in2)-v(xcell3.in1))
bnull4 0 xcell4.in1 i=v(null)*1e-3*(v(xcell4.in2)-v(xcell4.in1))
bnull5 0 xcell5.in1 i=v(null)*1e-3*(v(xcell5.in2)-v(xcell5.in1))
bnull6 0 xcell6.in1 i=v(null)*1e-3*(v(xcell6.in2)-v(xcell6.in1))
bnull7 0 xcell7.in1 i=v(null)*1e-3*(v(xcell7.in2)-v(xcell7.in1))
bnull8 0 xcell8.in1 i=v(null)*1e-3*(v(xcell8.in2)-v(xcell8.in1))
bnull9 0 xcell9.in1 i=v(null)*1e-3*(v(xcell9.in2)-v(xcell9.in1))
bnull10 0 xcell10.in1 i=v(null)*1e-3*(v(xcell10.in2)-v(xcell10.in1))
bnull11 0 xcell11.in1 i=v(null)*1e-3*(v(xcell11.in2)-v(xcell11.in1))
bnull12 0 xcell12.in1 i=v(null)*1e-3*(v(xcell12.in2)-v(xcell12.in1))
bnull13 0 xcell13.in1 i=v(null)*1e-3*(v(xcell13.in2)-v(xcell13.in1))
bnull14 0 xcell14.in1 i=v(null)*1e-3*(v(xcell14.in2)-v(xcell14.in1))
bnull15 0 xcell15.in1 i=v(null)*1e-3*(v(xcell15.in2)-v(xcell15.in1))
bnull16 0 xcell16.in1 i=v(null)*1e-3*(v(xcell16.in2)-v(xcell16.in1))
bnull17 0 xcell17.in1 i=v(null)*1e-3*(v(xcell17.in2)-v(xcell17.in1))
bnull18 0 xcell18.in1 i=v(null)*1e-3*(v(xcell18.in2)-v(xcell18.in1))
bnull19 0 xcell19.in1 i=v(null)*1e-3*(v(xcell19.in2)-v(xcell19.in1))
bnull20 0 xcell20.in1 i=v(null)*1e-3*(v(xcell20.in2)-v(xcell20.in1))
bnull21 0 xcell21.in1 i=v(null)*1e-3*(v(xcell21.in2)-v(xcell21.in1))
bnull22 0 xcell22.in1 i=v(null)*1e-3*(v(xcell22.in2)-v(xcell22.in1))
bnull23 0 xcell23.in1 i=v(null)*1e-3*(v(xcell23.in2)-v(xcell23.in1))
bnull24 0 xcell24.in1 i=v(null)*1e-3*(v(xcell24.in2)-v(xcell24.in1))
bnull25 0 xcell25.in1 i=v(null)*1e-3*(v(xcell25.in2)-v(xcell25.in1))
bnull26 0 xcell26.in1 i=v(null)*1e-3*(v(xcell26.in2)-v(xcell26.in1))
bnull27 0 xcell27.in1 i=v(null)*1e-3*(v(xcell27.in2)-v(xcell27.in1))
bnull28 0 xcell28.in1 i=v(null)*1e-3*(v(xcell28.in2)-v(xcell28.in1))
bnull29 0 xcell29.in1 i=v(null)*1e-3*(v(xcell29.in2)-v(xcell29.in1))
bnull30 0 xcell30.in1 i=v(null)*1e-3*(v(xcell30.in2)-v(xcell30.in1))
bnull31 0 xcell31.in1 i=v(null)*1e-3*(v(xcell31.in2)-v(xcell31.in1))
bnull32 0 xcell32.in1 i=v(null)*1e-3*(v(xcell32.in2)-v(xcell32.in1))
bnull33 0 xcell33.in1 i=v(null)*1e-3*(v(xcell33.in2)-v(xcell33.in1))
bnull34 0 xcell34.in1 i=v(null)*1e-3*(v(xcell34.in2)-v(xcell34.in1))
bnull35 0 xcell35.in1 i=v(null)*1e-3*(v(xcell35.in2)-v(xcell35.in1))
bnull36 0 xcell36.in1 i=v(null)*1e-3*(v(xcell36.in2)-v(xcell36.in1))
bnull37 0 xcell37.in1 i=v(null)*1e-3*(v(xcell37.in2)-v(xcell37.in1))
bnull38 0 xcell38.in1 i=v(null)*1e-3*(v(xcell38.in2)-v(xcell38.in1))
bnull39 0 xcell39.in1 i=v(null)*1e-3*(v(xcell39.in2)-v(xcell39.in1))
bnull40 0 xcell40.in1 i=v(null)*1e-3*(v(xcell40.in2)-v(xcell40.in1))
bnull41 0 xcell41.in1 i=v(null)*1e-3*(v(xcell41.in2)-v(xcell41.in1))
bnull42 0 xcell42.in1 i=v(null)*1e-3*(v(xcell42.in2)-v(xcell42.in1))
bnull43 0 xcell43.in1 i=v(null)*1e-3*(v(xcell43.in2)-v(xcell43.in1))
bnull44 0 xcell44.in1 i=v(null)*1e-3*(v(xcell44.in2)-v(xcell44.in1))
bnull45 0 xcell45.in1 i=v(null)*1e-3*(v(xcell45.in2)-v(xcell45.in1))
bnull46 0 xcell46.in1 i=v(null)*1e-3*(v(xcell46.in2)-v(xcell46.in1))
bnull47 0 xcell47.in1 i=v(null)*1e-3*(v(xcell47.in2)-v(xcell47.in1))
bnull48 0 xcell48.in1 i=v(null)*1e-3*(v(xcell48.in2)-v(xcell48.in1))
bnull49 0 xcell49.in1 i=v(null)*1e-3*(v(xcell49.in2)-v(xcell49.in1))

.save v(vdd_pkg) v(xcell0.in1) v(xcell0.in2) v(xcell1.in1) v(xcell1.in2) v(xcell2.in1) v(xcell2.in2) v(xcell3.in1) v(xcell3.in2) v(xcell4.in1) v(xcell4.in2) v(xcell5.in1) v(xcell5.in2) v(xcell6.in1) v(xcell6.in2) v(xcell7.in1) v(xcell7.in2) v(xcell8.in1) v(xcell8.in2) v(xcell9.in1) v(xcell9.in2) v(xcell10.in1) v(xcell10.in2) v(xcell11.in1) v(xcell11.in2) v(xcell12.in1) v(xcell12.in2) v(xcell13.in1) v(xcell13.in2) v(xcell14.in1) v(xcell14.in2) v(xcell15.in1) v(xcell15.in2) v(xcell16.in1) v(xcell16.in2) v(xcell17.in1) v(xcell17.in2) v(xcell18.in1) v(xcell18.in2) v(xcell19.in1) v(xcell19.in2) v(xcell20.in1) v(xcell20.in2) v(xcell21.in1) v(xcell21.in2) v(xcell22.in1) v(xcell22.in2) v(xcell23.in1) v(xcell23.in2) v(xcell24.in1) v(xcell24.in2) v(xcell25.in1) v(xcell25.in2) v(xcell26.in1) v(xcell26.in2) v(xcell27.in1) v(xcell27.in2) v(xcell28.in1) v(xcell28.in2) v(xcell29.in1) v(xcell29.in2) v(xcell30.in1) v(xcell30.in2) v(xcell31.in1) v(xcell31.in2) v(xcell32.in1) v(xcell32.in2) v(xcell33.in1) v(xcell33.in2) v(xcell34.in1) v(xcell34.in2) v(xcell35.in1) v(xcell35.in2) v(xcell36.in1) v(xcell36.in2) v(xcell37.in1) v(xcell37.in2) v(xcell38.in1) v(xcell38.in2) v(xcell39.in1) v(xcell39.in2) v(xcell40.in1) v(xcell40.in2) v(xcell41.in1) v(xcell41.in2) v(xcell42.in1) v(xcell42.in2) v(xcell43.in1) v(xcell43.in2) v(xcell44.in1) v(xcell44.in2) v(xcell45.in1) v(xcell45.in2) v(xcell46.in1) v(xcell46.in2) v(xcell47.in1) v(xcell47.in2) v(xcell48.in1) v(xcell48.in2) v(xcell49.in1) v(xcell49.in2)

.control
set num_threads=1

* thresholds at the corner's own supply and temperature, in nA
alter vnull = 1
op
let t = 1e6*(v(xcell0.in2)-v(xcell0.in1))
echo "threshold 0 $&t"
let t = 1e6*(v(xcell1.in2)-v(xcell1.in1))
echo "threshold 1 $&t"
let t = 1e6*(v(xcell2.in2)-v(xcell2.in1))
echo "threshold 2 $&t"
let t = 1e6*(v(xcell3.in2)-v(xcell3.in1))
echo "threshold 3 $&t"
let t = 1e6*(v(xcell4.in2)-v(xcell4.in1))
echo "threshold 4 $&t"
let t = 1e6*(v(xcell5.in2)-v(xcell5.in1))
echo "threshold 5 $&t"
let t = 1e6*(v(xcell6.in2)-v(xcell6.in1))
echo "threshold 6 $&t"
let t = 1e6*(v(xcell7.in2)-v(xcell7.in1))
echo "threshold 7 $&t"
let t = 1e6*(v(xcell8.in2)-v(xcell8.in1))
echo "threshold 8 $&t"
let t = 1e6*(v(xcell9.in2)-v(xcell9.in1))
echo "threshold 9 $&t"
let t = 1e6*(v(xcell10.in2)-v(xcell10.in1))
echo "threshold 10 $&t"
let t = 1e6*(v(xcell11.in2)-v(xcell11.in1))
echo "threshold 11 $&t"
let t = 1e6*(v(xcell12.in2)-v(xcell12.in1))
echo "threshold 12 $&t"
let t = 1e6*(v(xcell13.in2)-v(xcell13.in1))
echo "threshold 13 $&t"
let t = 1e6*(v(xcell14.in2)-v(xcell14.in1))
echo "threshold 14 $&t"
let t = 1e6*(v(xcell15.in2)-v(xcell15.in1))
echo "threshold 15 $&t"
let t = 1e6*(v(xcell16.in2)-v(xcell16.in1))
echo "threshold 16 $&t"
let t = 1e6*(v(xcell17.in2)-v(xcell17.in1))
echo "threshold 17 $&t"
let t = 1e6*(v(xcell18.in2)-v(xcell18.in1))
echo "threshold 18 $&t"
let t = 1e6*(v(xcell19.in2)-v(xcell19.in1))
echo "threshold 19 $&t"
let t = 1e6*(v(xcell20.in2)-v(xcell20.in1))
echo "threshold 20 $&t"
let t = 1e6*(v(xcell21.in2)-v(xcell21.in1))
echo "threshold 21 $&t"
let t = 1e6*(v(xcell22.in2)-v(xcell22.in1))
echo "threshold 22 $&t"
let t = 1e6*(v(xcell23.in2)-v(xcell23.in1))
echo "threshold 23 $&t"
let t = 1e6*(v(xcell24.in2)-v(xcell24.in1))
echo "threshold 24 $&t"
let t = 1e6*(v(xcell25.in2)-v(xcell25.in1))
echo "threshold 25 $&t"
let t = 1e6*(v(xcell26.in2)-v(xcell26.in1))
echo "threshold 26 $&t"
let t = 1e6*(v(xcell27.in2)-v(xcell27.in1))
echo "threshold 27 $&t"
let t = 1e6*(v(xcell28.in2)-v(xcell28.in1))
echo "threshold 28 $&t"
let t = 1e6*(v(xcell29.in2)-v(xcell29.in1))
echo "threshold 29 $&t"
let t = 1e6*(v(xcell30.in2)-v(xcell30.in1))
echo "threshold 30 $&t"
let t = 1e6*(v(xcell31.in2)-v(xcell31.in1))
echo "threshold 31 $&t"
let t = 1e6*(v(xcell32.in2)-v(xcell32.in1))
echo "threshold 32 $&t"
let t = 1e6*(v(xcell33.in2)-v(xcell33.in1))
echo "threshold 33 $&t"
let t = 1e6*(v(xcell34.in2)-v(xcell34.in1))
echo "threshold 34 $&t"
let t = 1e6*(v(xcell35.in2)-v(xcell35.in1))
echo "threshold 35 $&t"
let t = 1e6*(v(xcell36.in2)-v(xcell36.in1))
echo "threshold 36 $&t"
let t = 1e6*(v(xcell37.in2)-v(xcell37.in1))
echo "threshold 37 $&t"
let t = 1e6*(v(xcell38.in2)-v(xcell38.in1))
echo "threshold 38 $&t"
let t = 1e6*(v(xcell39.in2)-v(xcell39.in1))
echo "threshold 39 $&t"
let t = 1e6*(v(xcell40.in2)-v(xcell40.in1))
echo "threshold 40 $&t"
let t = 1e6*(v(xcell41.in2)-v(xcell41.in1))
echo "threshold 41 $&t"
let t = 1e6*(v(xcell42.in2)-v(xcell42.in1))
echo "threshold 42 $&t"
let t = 1e6*(v(xcell43.in2)-v(xcell43.in1))
echo "threshold 43 $&t"
let t = 1e6*(v(xcell44.in2)-v(xcell44.in1))
echo "threshold 44 $&t"
let t = 1e6*(v(xcell45.in2)-v(xcell45.in1))
echo "threshold 45 $&t"
let t = 1e6*(v(xcell46.in2)-v(xcell46.in1))
echo "threshold 46 $&t"
let t = 1e6*(v(xcell47.in2)-v(xcell47.in1))
echo "threshold 47 $&t"
let t = 1e6*(v(xcell48.in2)-v(xcell48.in1))
echo "threshold 48 $&t"
let t = 1e6*(v(xcell49.in2)-v(xcell49.in1))
echo "threshold 49 $&t"

* thresholds over -20, 42.5 and 105 C at 1.08, 1.2 and 1.32 V, continued from point to point;
* the sign of a threshold is the opposite of the zero-tilt read
dc temp -20 105 62.5 vsup 1.08 1.32 0.12
let t = 1e6*(v(xcell0.in2)-v(xcell0.in1))
echo "grid 0 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell1.in2)-v(xcell1.in1))
echo "grid 1 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell2.in2)-v(xcell2.in1))
echo "grid 2 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell3.in2)-v(xcell3.in1))
echo "grid 3 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell4.in2)-v(xcell4.in1))
echo "grid 4 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell5.in2)-v(xcell5.in1))
echo "grid 5 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell6.in2)-v(xcell6.in1))
echo "grid 6 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell7.in2)-v(xcell7.in1))
echo "grid 7 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell8.in2)-v(xcell8.in1))
echo "grid 8 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell9.in2)-v(xcell9.in1))
echo "grid 9 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell10.in2)-v(xcell10.in1))
echo "grid 10 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell11.in2)-v(xcell11.in1))
echo "grid 11 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell12.in2)-v(xcell12.in1))
echo "grid 12 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell13.in2)-v(xcell13.in1))
echo "grid 13 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell14.in2)-v(xcell14.in1))
echo "grid 14 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell15.in2)-v(xcell15.in1))
echo "grid 15 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell16.in2)-v(xcell16.in1))
echo "grid 16 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell17.in2)-v(xcell17.in1))
echo "grid 17 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell18.in2)-v(xcell18.in1))
echo "grid 18 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell19.in2)-v(xcell19.in1))
echo "grid 19 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell20.in2)-v(xcell20.in1))
echo "grid 20 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell21.in2)-v(xcell21.in1))
echo "grid 21 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell22.in2)-v(xcell22.in1))
echo "grid 22 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell23.in2)-v(xcell23.in1))
echo "grid 23 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell24.in2)-v(xcell24.in1))
echo "grid 24 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell25.in2)-v(xcell25.in1))
echo "grid 25 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell26.in2)-v(xcell26.in1))
echo "grid 26 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell27.in2)-v(xcell27.in1))
echo "grid 27 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell28.in2)-v(xcell28.in1))
echo "grid 28 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell29.in2)-v(xcell29.in1))
echo "grid 29 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell30.in2)-v(xcell30.in1))
echo "grid 30 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell31.in2)-v(xcell31.in1))
echo "grid 31 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell32.in2)-v(xcell32.in1))
echo "grid 32 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell33.in2)-v(xcell33.in1))
echo "grid 33 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell34.in2)-v(xcell34.in1))
echo "grid 34 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell35.in2)-v(xcell35.in1))
echo "grid 35 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell36.in2)-v(xcell36.in1))
echo "grid 36 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell37.in2)-v(xcell37.in1))
echo "grid 37 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell38.in2)-v(xcell38.in1))
echo "grid 38 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell39.in2)-v(xcell39.in1))
echo "grid 39 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell40.in2)-v(xcell40.in1))
echo "grid 40 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell41.in2)-v(xcell41.in1))
echo "grid 41 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell42.in2)-v(xcell42.in1))
echo "grid 42 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell43.in2)-v(xcell43.in1))
echo "grid 43 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell44.in2)-v(xcell44.in1))
echo "grid 44 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell45.in2)-v(xcell45.in1))
echo "grid 45 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell46.in2)-v(xcell46.in1))
echo "grid 46 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell47.in2)-v(xcell47.in1))
echo "grid 47 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell48.in2)-v(xcell48.in1))
echo "grid 48 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
let t = 1e6*(v(xcell49.in2)-v(xcell49.in1))
echo "grid 49 $&t[0] $&t[1] $&t[2] $&t[3] $&t[4] $&t[5] $&t[6] $&t[7] $&t[8]"
.endc

.end
