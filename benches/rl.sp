rl: differential input return loss at 12.0, 12.06 and 12.125 GHz, 0 dBm
.include ../circuits/doubler.spice
* KLU: Sparse factors the extracted cells' matrix about 14 times slower
.options klu
.param pin=0 tone=2 tone_delay=0
.param fs={(tone==1)*12.0e9 + (tone==2)*12.06e9 + (tone==3)*12.125e9}
.include harness.inc
.include supply.inc

* The tone starts from the operating point and the 16-period window opens 1.07 ns
* later. The input match settles well before the output does, and against a window
* that ends 1 ns later the return loss moves by 0.015 dB at most over the corners.
.control
save v(inp) v(inn) v(sp) v(sn) v(outp) v(outn) v(fmark)
foreach index 1 2 3
  alterparam tone = $index
  reset
  tran 1p 2.4n 0 1p
  write rl_{$index}.raw v(inp) v(inn) v(sp) v(sn) v(outp) v(outn) v(fmark)
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
