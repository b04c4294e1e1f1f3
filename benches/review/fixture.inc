* Forced-code fixture without logic

.include "$ROOT/benches/review/fixture_circuit.inc"
.include "$ROOT/build/review/fixture_sources.inc"

.save v(resp) v(resn) v(xbackend.track) v(vdd)
* Start from power-on with every node at zero
.tran 20p 1112.5n 0 100p uic

.control
run

* Take each residue when the back-end's top-plate switches open
shell rm -f fixture_rows.txt
let amplifier_out = v(resp) - v(resn)
let half = v(vdd)[0] / 2
let conversion = 0
while conversion < 11
  let window = 12.5n + conversion * 100n + 90n
  meas tran open_time when v(xbackend.track)=$&half fall=1 td=$&window
  let at_open = open_time + 20p
  meas tran held find amplifier_out at=$&at_open
  echo "$&conversion $&held" >> fixture_rows.txt
  let conversion = conversion + 1
end
echo "fixture: wrote 11 conversion rows"
.endc
