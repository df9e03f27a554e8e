desfuse read dead zone of one cell

* supply and host reference
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg VDDA 0.5
iref_host 0 IREF 2u
rref IREF 0 10meg
cref IREF 0 0.5p

* bias and tilt converter at code 1, tilt switches off
xbias VDDA 0 IREF VBP VBPC VBN VBNC VBST BIAS_OK desfuse_bias
rtmag0 VDDA TMAG_A0 1k
rtmag1 TMAG_A1 0 1k
rtmag2 TMAG_A2 0 1k
xtilt VDDA 0 VBN TMAG_A0 TMAG_A1 TMAG_A2 VTP desfuse_tiltdac
rtp TP 0 1k
rtn TN 0 1k

* one cell read every 100 ns for 50 ns, as a row in the array is
von on_src 0 pulse(0 {vdd} 1000n 1n 1n 49n 100n)
ron on_src ON 1k
con ON 0 90f
xcell VDDA 0 VBP VBPC VBN VBNC VBST VTP ON TP TN O1 O2 desfuse_cell
xrestore VDDA 0 O1 O2 ON COLP COLN desfuse_restore
rcolp VDDA COLP 100k
rcoln VDDA COLN 100k
ccolp COLP 0 60f
ccoln COLN 0 60f

* injection into neuron 1, one step before each read, finer near zero
iinj 0 xcell.in1 pwl(0 0 980n 0 981n -40n 1080n -40n 1081n -32n 1180n -32n 1181n -24n 1280n -24n
+ 1281n -20n 1380n -20n 1381n -16n 1480n -16n 1481n -15n 1580n -15n 1581n -14n 1680n -14n
+ 1681n -13n 1780n -13n 1781n -12n 1880n -12n 1881n -11n 1980n -11n 1981n -10n 2080n -10n
+ 2081n -9n 2180n -9n 2181n -8n 2280n -8n 2281n -7n 2380n -7n 2381n -6n 2480n -6n
+ 2481n -5n 2580n -5n 2581n -4n 2680n -4n 2681n -3n 2780n -3n 2781n -2n 2880n -2n
+ 2881n -1n 2980n -1n 2981n 0n 3080n 0n 3081n 1n 3180n 1n 3181n 2n 3280n 2n
+ 3281n 3n 3380n 3n 3381n 4n 3480n 4n 3481n 5n 3580n 5n 3581n 6n 3680n 6n
+ 3681n 7n 3780n 7n 3781n 8n 3880n 8n 3881n 9n 3980n 9n 3981n 10n 4080n 10n
+ 4081n 11n 4180n 11n 4181n 12n 4280n 12n 4281n 13n 4380n 13n 4381n 14n 4480n 14n
+ 4481n 15n 4580n 15n 4581n 16n 4680n 16n 4681n 20n 4780n 20n 4781n 24n 4880n 24n
+ 4881n 32n 4980n 32n 4981n 40n
+ )

.save v(COLP) v(COLN) v(vdd_pkg)

.control
set num_threads=1
tran 0.1n 5100n 0 0.5n

* Sample each read 46 ns after ON, as the sequencer does at the next clock edge
let half = v(vdd_pkg)[0]/2
* Offset the list by 40 nA, because compose reads a leading minus as a subtraction
compose shifted values 0 8 16 20 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 60 64 72 80
let steps = shifted - 40
let decision = vector(41)
let k = 0
while k < 41
  let t = 1e-06 + k*1e-07 + 46n
  meas tran p find v(COLP) at=$&t
  meas tran n find v(COLN) at=$&t
  let decision[k] = 0
  if p > half & n < half
    let decision[k] = 1
  end
  if p < half & n > half
    let decision[k] = -1
  end
  let injected = steps[k]
  let decided = decision[k]
  echo "read $&injected nA $&decided"
  let k = k + 1
end

* Report the edges outside which every read decides with the injection's sign (41 nA means
* that a read at 40 nA was still undecided)
let high = 41
let k = 40
while k >= 0
  if steps[k] > 0 & decision[k] = 1
    let high = steps[k]
  else
    if steps[k] > 0
      break
    end
  end
  let k = k - 1
end
let low = -41
let k = 0
while k < 41
  if steps[k] < 0 & decision[k] = -1
    let low = steps[k]
  else
    if steps[k] < 0
      break
    end
  end
  let k = k + 1
end
let dead_zone_na = max(high, -low)
echo "dead_zone_high_na = $&high"
echo "dead_zone_low_na = $&low"
echo "dead_zone_na = $&dead_zone_na"
.endc

.end
