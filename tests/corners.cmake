add_test(NAME check_corners COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_check_corners.py)
