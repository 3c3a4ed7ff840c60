#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "agave/function.hpp"

using namespace agave;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::vector<std::string> kInputs = {"A", "B", "A1", "A2", "B1"};

}  // namespace

TEST_CASE("Liberty functions of the planned cells parse")
{
    CHECK(parse_function("!A", kInputs) == std::vector<std::string>{"A"});
    CHECK(parse_function("A'", kInputs) == std::vector<std::string>{"A"});
    CHECK(parse_function("!(A&B)", kInputs) == std::vector<std::string>{"A", "B"});
    CHECK(parse_function("!((A1&A2)|B1)", kInputs) == std::vector<std::string>{"A1", "A2", "B1"});
    CHECK(parse_function("(A^B)", kInputs).size() == 2);
    CHECK(parse_function("(A+B)*A1", kInputs).size() == 3);
    CHECK(parse_function("A B", kInputs).size() == 2);
    CHECK(parse_function(" !A ", kInputs).size() == 1);
    CHECK(parse_function("1", kInputs).empty());
    CHECK(parse_function("0", kInputs).empty());
}

TEST_CASE("a garbled function is refused with the place of the fault")
{
    CHECK_THROWS_WITH(parse_function("(((B", kInputs), ContainsSubstring("has no ) for the ( at column 3"));
    CHECK_THROWS_WITH(parse_function("A&", kInputs), ContainsSubstring("ends where an operand belongs"));
    CHECK_THROWS_WITH(parse_function("&A", kInputs), ContainsSubstring("has & where an operand belongs"));
    CHECK_THROWS_WITH(parse_function("A B)", kInputs), ContainsSubstring("has ) where an operator belongs"));
    CHECK_THROWS_WITH(parse_function("()", kInputs), ContainsSubstring("has ) where an operand belongs"));
    CHECK_THROWS_WITH(parse_function("A$B", kInputs), ContainsSubstring("column 2"));
    CHECK_THROWS_WITH(parse_function("!", kInputs), ContainsSubstring("ends where an operand belongs"));
    CHECK_THROWS_WITH(parse_function("", kInputs), ContainsSubstring("is empty"));
    CHECK_THROWS_WITH(parse_function("  ", kInputs), ContainsSubstring("is empty"));
}

TEST_CASE("a function may name input pins only")
{
    CHECK_THROWS_WITH(parse_function("!C", kInputs), ContainsSubstring("names C, which is not an input pin"));
    CHECK_THROWS_WITH(parse_function("!(A&Y)", kInputs), ContainsSubstring("column 5"));
    CHECK_THROWS_WITH(parse_function("!a", kInputs), ContainsSubstring("names a"));
}
