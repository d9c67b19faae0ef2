#include "template.hpp"
#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

namespace omber {
namespace {

struct Range {
    long low, high;
};

// counts and their ranges
const std::map<std::string, Range> kCounts = {
    {"fold.max", {1, 64}},
    {"met1.budget", {1, 100}},
    {"route.rounds", {0, 1000}},
    {"cell.tracks", {1, 100}},
};

// text keys; the two default flavours must name models of the template
const std::set<std::string> kTexts = {"site.name", "vt.default_n", "vt.default_p"};
const std::map<std::string, char> kFlavours = {{"vt.default_n", 'n'}, {"vt.default_p", 'p'}};

// keys that the generator reads
const std::vector<std::string> kRequired = {
    "cell.height", "cell.tracks", "site.name", "site.width", "met1.pitch", "met1.offset", "li1.pitch", "li1.offset",
    "rail.met1.width", "rail.li1.width", "signal.ymin", "signal.ymax", "met1.budget", "ndiff.ymin",
    "ndiff.ymax", "pdiff.ymin", "pdiff.ymax", "gate.pitch", "gate.long_l", "nwell.ymin", "nwell.top_ext",
    "nwell.side_ext", "tap.half", "fold.max", "route.rounds", "device.max_w", "device.max_l", "poly.space",
    "poly.endcap", "licon.size", "licon.space", "licon.enc_diff", "licon.enc_diff_end", "licon.enc_poly",
    "licon.enc_poly_end", "licon.space_gate", "licon.poly_space_diff", "li1.width", "li1.enc_licon_end",
    "mcon.size", "met1.width", "met1.enc_mcon", "met1.enc_mcon_end", "vt.edge", "vt.default_n", "vt.default_p",
    "vt.enclose", "vt.merge", "vt.space", "vt.space_sd", "hvtp.width", "hvtp.space", "lvtn.width", "lvtn.space",
    "lvt.space_hvtp", "poly.space_diff", "npc.enc_licon", "npc.space",
    "licon.poly_space_pdiff",
};

// rule values that the template records for the reader, checked like the others
const std::vector<std::string> kRecorded = {
    "met2.pitch", "met2.offset", "diff.edge", "diff.width", "diff.space", "nwell.enc_pdiff", "nwell.space_ndiff",
    "nwell.enc_ntap", "nwell.width", "nwell.space", "poly.width", "poly.ext_diff", "li1.space", "li1.area",
    "mcon.space", "met1.space", "met1.area",
};

bool knownKey(const std::string &key) {
    return std::find(kRequired.begin(), kRequired.end(), key) != kRequired.end() ||
           std::find(kRecorded.begin(), kRecorded.end(), key) != kRecorded.end();
}

// bands that must not be empty or reversed, as lower key, upper key and whether they may be equal
struct Band {
    const char *low, *high;
    bool equalAllowed;
};
const Band kBands[] = {
    {"ndiff.ymin", "ndiff.ymax", false},
    {"pdiff.ymin", "pdiff.ymax", false},
    {"signal.ymin", "signal.ymax", true},
    {"ndiff.ymax", "pdiff.ymin", false},
    {"pdiff.ymax", "cell.height", false},
    {"signal.ymax", "cell.height", false},
};

enum class Kind { Text, Count, Area, Positive, Length };

// Areas, pitches, heights, widths, sizes, spacings and maxima must be
// positive. Other lengths (offsets, enclosures, extensions) may be zero.
Kind kindOf(const std::string &key) {
    if (kTexts.count(key)) return Kind::Text;
    if (kCounts.count(key)) return Kind::Count;
    std::set<std::string> words;
    std::string word;
    for (char c : key + ".") {
        if (c == '.' || c == '_') {
            words.insert(word);
            word.clear();
        } else {
            word += c;
        }
    }
    if (words.count("area")) return Kind::Area;
    for (const char *positive : {"pitch", "height", "width", "size", "space", "max"})
        if (words.count(positive)) return Kind::Positive;
    return Kind::Length;
}

bool onGrid(double um) { return std::fabs(um * 200 - std::round(um * 200)) < 1e-6; }

double number(const std::string &where, const std::string &what, const std::string &word) {
    try {
        return finiteNumber(word);
    } catch (const Error &error) {
        fail(where + ": " + what + " " + error.what());
    }
}

void checkValue(const std::string &key, const std::string &word, const std::string &where) {
    Kind kind = kindOf(key);
    if (kind == Kind::Text) {
        for (char c : word)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                fail(where + ": " + key + " '" + word + "' is not a plain name");
        return;
    }

    // A word with no number at its start is taken as the source column of a
    // line whose value was left out.
    char *end = nullptr;
    std::strtod(word.c_str(), &end);
    if (end == word.c_str()) fail(where + ": the number of " + key + " is missing, found '" + word + "'");
    double value = number(where, key + " value", word);

    if (kind == Kind::Count) {
        const Range &range = kCounts.at(key);
        try {
            wholeNumber(value, range.low, range.high);
        } catch (const Error &error) {
            fail(where + ": " + key + " " + error.what());
        }
    } else if (kind == Kind::Length && value < 0) {
        fail(where + ": " + key + " must not be negative, not " + word);
    } else if (kind != Kind::Length && !(value > 0)) {
        fail(where + ": " + key + " must be positive, not " + word);
    }
    if (kind == Kind::Positive || kind == Kind::Length) {
        if (!fitsUnits(value)) fail(where + ": " + key + " " + word + " um is " + unitsLimit());
        if (!onGrid(value)) fail(where + ": " + key + " " + word + " is not on the 5 nm grid");
    }
}

void readModel(Template &result, std::istringstream &words, const std::string &where) {
    DeviceModel model;
    std::string polarity, minW, minL;
    if (!(words >> model.name >> polarity >> minW >> minL) || (polarity != "n" && polarity != "p"))
        fail(where + ": model line needs name, n or p, minimum W and minimum L");
    model.polarity = polarity[0];
    model.minW = number(where, "minimum W of " + model.name, minW);
    model.minL = number(where, "minimum L of " + model.name, minL);
    if (!(model.minW > 0) || !(model.minL > 0))
        fail(where + ": minimum W and L of " + model.name + " must be positive, not " + minW + " and " + minL);
    if (!result.models.emplace(model.name, model).second) fail(where + ": model " + model.name + " is given twice");
}

} // namespace

std::string readInput(const std::string &path, const std::string &what) {
    std::error_code code;
    if (std::filesystem::is_directory(path, code)) fail(what + " " + path + " is a folder, not a file");
    std::ifstream in(path, std::ios::binary);
    if (!in) fail("cannot read " + what + " " + path);

    // one byte past the limit tells a long file from one of exactly the limit
    std::string text(kMaxInputBytes + 1, '\0');
    in.read(text.data(), static_cast<std::streamsize>(text.size()));
    if (in.bad()) fail("cannot read " + what + " " + path);
    text.resize(static_cast<size_t>(in.gcount()));
    if (text.size() > kMaxInputBytes)
        fail(what + " " + path + " is longer than " + std::to_string(kMaxInputBytes) + " bytes");
    return text;
}

void checkText(const std::string &text, const std::string &path, const std::string &what) {
    int line = 1;
    auto at = [&]() { return path + ":" + std::to_string(line) + ": "; };
    auto hex = [](unsigned char byte) {
        const char *digits = "0123456789abcdef";
        return std::string("0x") + digits[byte >> 4] + digits[byte & 15];
    };
    for (size_t k = 0; k < text.size(); ++k) {
        auto byte = static_cast<unsigned char>(text[k]);
        if (byte == '\n') {
            ++line;
            continue;
        }
        if (byte == 0) fail(at() + "NUL byte in the " + what);
        if ((byte < 0x20 && byte != '\t' && byte != '\r') || byte == 0x7f)
            fail(at() + "control character " + hex(byte) + " in the " + what);
        if (byte < 0x80) continue;

        // UTF-8: a lead byte, then its continuation bytes, shortest form only
        size_t length = byte >= 0xc2 && byte <= 0xdf ? 2 : byte >= 0xe0 && byte <= 0xef ? 3
                      : byte >= 0xf0 && byte <= 0xf4 ? 4 : 0;
        bool valid = length > 0 && k + length <= text.size();
        for (size_t next = 1; valid && next < length; ++next)
            valid = (static_cast<unsigned char>(text[k + next]) & 0xc0) == 0x80;
        if (valid && length > 2) {
            auto second = static_cast<unsigned char>(text[k + 1]);
            if ((byte == 0xe0 && second < 0xa0) || (byte == 0xed && second > 0x9f) ||
                (byte == 0xf0 && second < 0x90) || (byte == 0xf4 && second > 0x8f))
                valid = false;
        }
        if (!valid) fail(at() + "byte " + hex(byte) + " is not UTF-8 text");
        k += length - 1;
    }
}

Template Template::load(const std::string &path) {
    return parse(readInput(path, "template"), path);
}

Template Template::parse(const std::string &text, const std::string &path) {
    checkText(text, path, "template");
    Template result;
    result.path = path;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        std::string where = path + ":" + std::to_string(number);
        if (key == "model") {
            readModel(result, words, where);
            continue;
        }
        if (!knownKey(key)) fail(where + ": " + key + " is not a key of the template");
        std::string value;
        if (!(words >> value)) fail(where + ": the value of " + key + " is missing");
        if (result.values.count(key)) fail(where + ": " + key + " is given twice");
        checkValue(key, value, where);
        result.values[key] = value;
        result.lines[key] = number;
    }

    for (const auto &key : kRequired)
        if (!result.values.count(key)) fail(path + ": " + key + " is missing");
    for (const auto &[key, polarity] : kFlavours) {
        const DeviceModel *flavour = result.model(result.values.at(key));
        if (!flavour || flavour->polarity != polarity)
            fail(path + ":" + std::to_string(result.lines.at(key)) + ": " + key + " " + result.values.at(key) +
                 " does not name a model of polarity " + polarity + " in the template");
    }
    for (const auto &band : kBands) {
        double low = result.um(band.low), high = result.um(band.high);
        if (low < high || (band.equalAllowed && low == high)) continue;
        fail(path + ":" + std::to_string(result.lines.at(band.high)) + ": " + band.high + " (" +
             result.values.at(band.high) + ") must be " + (band.equalAllowed ? "at or above " : "above ") +
             band.low + " (" + result.values.at(band.low) + ")");
    }

    // the track count ties the height to the met1 pitch
    Coord height = result.units("cell.height"), pitch = result.units("met1.pitch");
    long tracks = result.count("cell.tracks");
    if (height != tracks * pitch)
        fail(path + ":" + std::to_string(result.lines.at("cell.height")) + ": cell.height (" +
             result.values.at("cell.height") + ") must be cell.tracks (" + result.values.at("cell.tracks") +
             ") times met1.pitch (" + result.values.at("met1.pitch") + ")");
    return result;
}

std::string Template::text(const std::string &key) const {
    auto found = values.find(key);
    if (found == values.end()) fail(path + ": " + key + " is missing");
    return found->second;
}

double Template::um(const std::string &key) const {
    std::string value = text(key);
    try {
        return finiteNumber(value);
    } catch (const Error &error) {
        auto line = lines.find(key);
        std::string where = line == lines.end() ? path : path + ":" + std::to_string(line->second);
        fail(where + ": " + key + " value " + error.what());
    }
}

long Template::count(const std::string &key) const {
    auto range = kCounts.find(key);
    if (range == kCounts.end()) fail("internal error: " + key + " is not a count of the template");
    try {
        return wholeNumber(um(key), range->second.low, range->second.high);
    } catch (const Error &error) {
        fail(path + ": " + key + " " + error.what());
    }
}

const DeviceModel *Template::model(const std::string &name) const {
    auto found = models.find(name);
    return found == models.end() ? nullptr : &found->second;
}

} // namespace omber
