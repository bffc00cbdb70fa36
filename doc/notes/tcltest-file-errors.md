# The tcltest runner passed when a test file failed to load

**Seen:** tests/typeout.test had an unbalanced brace in a `string match` pattern. tcltest's runAllTests printed
"Test file error: missing close-brace" and went on; tests/all.tcl counted only the cases that ran, printed
"39 passed, 0 failed" and exited 0, so the file's four cases were silently skipped.

**Cause:** runAllTests reports a file that can't be sourced only as text; its pass and fail counts don't include it.

**Fix:** tests/all.tcl wraps `source` for *.test files, counts every file that ends in an error, prints them, and exits
non-zero if any file failed to load (a check that can't run fails). The brace in tests/typeout.test was mended; a
throw-away test file holding `error boom` made the runner exit 1 as it should (run by hand, not kept).
