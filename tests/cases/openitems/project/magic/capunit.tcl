# magic sources of the test project
