lepdithersar dc codes, native mode, eight inputs across the range
.include adc_fixture.spice
.include dc_codes.spice
.end
