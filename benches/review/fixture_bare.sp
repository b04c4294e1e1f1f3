Newdip forced-code fixture without the comparator

.include "$ROOT/benches/review/fixture.inc"

.end
