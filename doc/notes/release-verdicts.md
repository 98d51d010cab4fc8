# Release verdicts

## 1. Runs

Both configurations were run with the release bars (`signoff run --release`),
under which no row may stay open. The verdicts were as follows.

| Configuration             | Verdict under `--release` |
|---------------------------|---------------------------|
| signoff/bucket_scope.toml | SIGNOFF FAIL              |
| signoff/sample_array.toml | SIGNOFF PASS              |

## 2. The failure of bucket_scope

The spec check failed on gain_spread, 1.93 % against the limit of 1.5 %, a row
that is open in signoff/pending. The same run also named the pending row of
model_agreement, although the row was met (1.64 mV rms at worst against 3 mV
rms). That pending row has since been removed, so gain_spread is the one row
that stands between the macro and a release.
