fullscale
.include tests/cases/datasheet/benches/fixture.inc
.end
