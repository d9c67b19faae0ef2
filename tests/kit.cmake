add_test(NAME kit_compare COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_kit_compare.py)
