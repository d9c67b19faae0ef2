add_test(NAME check_connectivity COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_check_connectivity.py)
