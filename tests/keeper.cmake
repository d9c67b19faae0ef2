add_test(NAME check_keeper COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_check_keeper.py)
