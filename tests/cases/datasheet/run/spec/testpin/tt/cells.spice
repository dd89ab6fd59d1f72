* The cells of bench testpin (test case, written for tests/test_datasheet.py)
* test_mux
