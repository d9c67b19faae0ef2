add_test(NAME check_opens COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_check_opens.py)
