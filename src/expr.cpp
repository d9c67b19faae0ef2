#include "expr.hpp"
#include "common.hpp"
#include <cctype>
#include <cmath>
#include <vector>

namespace omber {
namespace {

// long expressions are cut short in messages
std::string shorten(const std::string &text) {
    constexpr size_t kShown = 40;
    return text.size() > kShown ? text.substr(0, kShown) + "..." : text;
}

class Parser {
public:
    Parser(const std::string &text, const std::map<std::string, double> &names)
        : text_(text), names_(names) {}

    double run() {
        double value = sum();
        skipSpace();
        if (pos_ != text_.size()) error("unexpected '" + shorten(text_.substr(pos_)) + "'");
        return value;
    }

private:
    [[noreturn]] void error(const std::string &why) {
        fail("cannot evaluate '" + shorten(text_) + "': " + why);
    }

    // Each level of nesting is a C++ call, so the depth is capped to keep a
    // hostile expression from overflowing the stack.
    class Level {
    public:
        explicit Level(Parser &parser) : parser_(parser) {
            if (++parser_.depth_ > kMaxNesting)
                parser_.error("nested more than " + std::to_string(kMaxNesting) + " levels deep");
        }
        ~Level() { --parser_.depth_; }
        Level(const Level &) = delete;
        Level &operator=(const Level &) = delete;

    private:
        Parser &parser_;
    };

    void skipSpace() {
        while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
    }

    bool take(char c) {
        skipSpace();
        if (pos_ < text_.size() && text_[pos_] == c) {
            ++pos_;
            return true;
        }
        return false;
    }

    double sum() {
        double value = product();
        for (;;) {
            if (take('+')) value += product();
            else if (take('-')) value -= product();
            else return value;
        }
    }

    double product() {
        double value = unary();
        for (;;) {
            if (take('*')) value *= unary();
            else if (take('/')) {
                double divisor = unary();
                if (divisor == 0) error("division by zero");
                value /= divisor;
            } else return value;
        }
    }

    double unary() {
        if (take('-')) {
            Level level(*this);
            return -unary();
        }
        if (take('+')) {
            Level level(*this);
            return unary();
        }
        return atom();
    }

    double atom() {
        skipSpace();
        if (pos_ >= text_.size()) error("expression ends early");
        char c = text_[pos_];
        if (c == '(') {
            ++pos_;
            Level level(*this);
            double value = sum();
            if (!take(')')) error("missing ')'");
            return value;
        }
        if (std::isdigit(static_cast<unsigned char>(c)) || c == '.') return number();
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') return nameOrCall();
        error(std::string("unexpected '") + c + "'");
    }

    double number() {
        size_t start = pos_;
        while (pos_ < text_.size() &&
               (std::isdigit(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '.'))
            ++pos_;
        if (pos_ < text_.size() && (text_[pos_] == 'e' || text_[pos_] == 'E')) {
            size_t mark = pos_++;
            if (pos_ < text_.size() && (text_[pos_] == '+' || text_[pos_] == '-')) ++pos_;
            if (pos_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[pos_]))) {
                while (pos_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[pos_]))) ++pos_;
            } else {
                pos_ = mark;
            }
        }
        std::string digits = text_.substr(start, pos_ - start);
        double value;
        try {
            size_t used = 0;
            value = std::stod(digits, &used);
            if (used != digits.size()) error("bad number " + shorten(digits));
        } catch (const std::invalid_argument &) {
            error("bad number " + shorten(digits));
        } catch (const std::out_of_range &) {
            error("number out of range " + shorten(digits));
        }

        // SI suffixes; lengths are in um, so a bare number and 'u' mean the same
        std::string suffix;
        while (pos_ < text_.size() && std::isalpha(static_cast<unsigned char>(text_[pos_])))
            suffix += static_cast<char>(std::tolower(static_cast<unsigned char>(text_[pos_++])));
        if (suffix.empty()) return value;
        if (suffix == "u" || suffix == "um") return value;
        if (suffix == "n" || suffix == "nm") return value * 1e-3;
        error("unknown unit suffix '" + shorten(suffix) + "'");
    }

    double nameOrCall() {
        size_t start = pos_;
        while (pos_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_'))
            ++pos_;
        std::string name = text_.substr(start, pos_ - start);
        std::string lower;
        for (char c : name) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));

        if (take('(')) {
            Level level(*this);
            std::vector<double> args{sum()};
            while (take(',')) args.push_back(sum());
            if (!take(')')) error("missing ')' after arguments of " + shorten(name));
            auto want = [&](size_t count) {
                if (args.size() != count) error(name + " takes " + std::to_string(count) + " arguments");
            };
            if (lower == "max") { want(2); return std::max(args[0], args[1]); }
            if (lower == "min") { want(2); return std::min(args[0], args[1]); }
            if (lower == "ceil") { want(1); return std::ceil(args[0]); }
            if (lower == "floor") { want(1); return std::floor(args[0]); }
            if (lower == "round") { want(1); return std::round(args[0]); }
            error("unknown function " + shorten(name));
        }
        auto found = names_.find(lower);
        if (found == names_.end()) error("unknown parameter " + shorten(name));
        return found->second;
    }

    const std::string &text_;
    const std::map<std::string, double> &names_;
    size_t pos_ = 0;
    int depth_ = 0;
};

} // namespace

double evaluate(const std::string &text, const std::map<std::string, double> &names) {
    Parser parser(text, names);
    return parser.run();
}

} // namespace omber
