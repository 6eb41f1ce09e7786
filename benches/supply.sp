* ---------------------------------------------------------------------------
* supply.sp    differential ripple from VCC, the cathode bias and VSS
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

IPH    PDK PDJ dc 0

* the part's own offset, referred to the input, which the code trims
IOFS   0 IN dc 0

.control
* A trimmed part lands on any code, and the on switches of the DAC differ in
* width from side to side everywhere but near code 32, so the ripple runs at
* both range ends and on both sides of the middle.
foreach code 0 31 32 63

  * code bits
  let rest = $code
  let bit5 = floor(rest / 32)
  let rest = rest - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  alterparam b5 = $&bit5
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset

  * A part lands on a code far from 32 only to trim an offset of its own, so
  * the code is held with the output nulled by IOFS, as a trimmed part
  * would be. Left at a 0.14 V offset, the CML stage turns its own
  * common-mode ripple into a differential one. Secant steps on IOFS.
  set current = 0
  set step = 1e-6
  alter IOFS dc = 0
  op
  let offset = v(outp) - v(outn)
  set before = "$&offset"
  foreach pass 1 2 3 4
    let trial = $current + $step
    set trial = "$&trial"
    alter IOFS dc = $trial
    op
    let offset = v(outp) - v(outn)
    set after = "$&offset"
    let step = 0
    if abs($after) > 1e-7
      let step = -($trial - $current) * $after / ($after - $before)
    end
    set step = "$&step"
    set current = $trial
    set before = $after
  end
  set file = "null_c{$code}.txt"
  echo "$current $after" > $file

  * ripple on VCC
  alter @VCC[acmag] = 1
  ac dec 40 1meg 50g
  let psr = vdb(outp, outn)
  set file = "psr_vcc_c{$code}.txt"
  wrdata $file psr

  * ripple on the cathode bias and VPD
  alter @VCC[acmag] = 0
  alter @VPDS[acmag] = 1
  ac dec 40 1meg 50g
  let psr = vdb(outp, outn)
  set file = "psr_vpd_c{$code}.txt"
  wrdata $file psr

  * ripple between VSS and the board
  alter @VPDS[acmag] = 0
  alter @VSSS[acmag] = 1
  ac dec 40 1meg 50g
  let psr = vdb(outp, outn)
  set file = "psr_gnd_c{$code}.txt"
  wrdata $file psr
  alter @VSSS[acmag] = 0
end
.endc
.end
