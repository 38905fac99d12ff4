schematic_c2fe017.csv is spec/values.csv of `signoff run signoff/stim_channel.toml` in the 2-core clean-clone run of .ci/run on commit c2fe017 (signoff 1.6c, verdict OPEN, input digest a95587743bc5), with every row on the schematic.
