OTA open-loop gain over the output swing
* ----------------------------------------------------------------------------
* ota_swing.sp   OTA DC gain from zero to 0.45 V a side
* ----------------------------------------------------------------------------

* Each output is fed back to the opposite input through 1 GH and a DC source,
* so the operating point sits at OUTP - OUTN = 2 x vside with both inputs
* near VCM. The inputs are driven from the test source through 1 F, so the
* AC ratio is the open-loop gain. A common-mode servo holds the output common
* mode at VDD/2 through the sink gates.

.param vside=0.45

* supply and bias
vdd   vdd   0 {vdd}
iib   0     ibias 5u

* OTA and its loads
* the replica tail's gate at the inputs' common mode
vvic  vic   0 {vdd/2}
xota  vdd 0 inp inn outp outn cmfb vbn ibias vic ota
cop   outp  0  2p
con   outn  0  2p

* DC feedback with the swing offset
voffp outp  fbn   {vside}
voffn fbp   outn  {vside}
lfbn  fbn   inn   1G
lfbp  fbp   inp   1G
cinp  inp   injp  1
cinn  inn   injn  1
vinjp injp  0     dc 0 ac 0.5
vinjn injn  0     dc 0 ac -0.5

* common-mode servo
bsv   sv    0     v = v(vbn) + 30*((v(outp) + v(outn))/2 - v(vdd)/2)
lsv   sv    cmfb  1G

.control
* vside steps through 0, 0.3, 0.376 and 0.45 V, in the order printed
foreach side 0 0.3 0.376 0.45
  alterparam vside = $side
  reset
  ac dec 10 1 100
  let gain = db(v(outp, outn)[0] / v(inp, inn)[0])
  echo gain_db = $&gain
end
.endc
.end
