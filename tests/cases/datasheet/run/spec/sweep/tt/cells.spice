* The cells of bench sweep (test case, written for tests/test_datasheet.py)
* det_array, extracted by the project
* det_array
