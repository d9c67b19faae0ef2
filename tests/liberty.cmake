add_test(NAME liberty COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_liberty.py)
