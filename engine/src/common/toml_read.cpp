#include "agave/toml_read.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <stdexcept>
#include <vector>

namespace agave {

namespace {

std::string source_line(const std::string& path, unsigned line)
{
    std::ifstream file(path);
    std::string text;
    for (unsigned n = 0; n < line && std::getline(file, text); ++n) {
    }
    const auto first = text.find_first_not_of(" \t");
    return first == std::string::npos ? "" : text.substr(first);
}

}  // namespace

toml::table parse_toml_file(const std::string& path)
{
    std::error_code error;
    if (std::filesystem::is_directory(path, error))
        throw std::runtime_error(path + ": is a folder, not a TOML file");
    std::ifstream probe(path);
    if (!probe)
        throw std::runtime_error(path + ": cannot be read");
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const unsigned line = error.source().begin.line;
        const std::string text = source_line(path, line);
        throw std::runtime_error(path + ":" + std::to_string(line) + ": " + (text.empty() ? "" : text + ": ") +
                                 std::string(error.description()));
    }
}

bool is_identifier(const std::string& name)
{
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0])))
        return false;
    return std::all_of(name.begin(), name.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

bool is_verilog_keyword(const std::string& name)
{
    static const std::set<std::string> keywords = {
        "accept_on", "alias", "always", "always_comb", "always_ff", "always_latch", "and", "assert", "assign",
        "assume", "automatic", "before", "begin", "bind", "bins", "binsof", "bit", "break", "buf", "bufif0", "bufif1",
        "byte", "case", "casex", "casez", "cell", "chandle", "checker", "class", "clocking", "cmos", "config",
        "const", "constraint", "context", "continue", "cover", "covergroup", "coverpoint", "cross", "deassign",
        "default", "defparam", "design", "disable", "dist", "do", "edge", "else", "end", "endcase", "endchecker",
        "endclass", "endclocking", "endconfig", "endfunction", "endgenerate", "endgroup", "endinterface", "endmodule",
        "endpackage", "endprimitive", "endprogram", "endproperty", "endspecify", "endsequence", "endtable", "endtask",
        "enum", "event", "eventually", "expect", "export", "extends", "extern", "final", "first_match", "for",
        "force", "foreach", "forever", "fork", "forkjoin", "function", "generate", "genvar", "global", "highz0",
        "highz1", "if", "iff", "ifnone", "ignore_bins", "illegal_bins", "implements", "implies", "import", "incdir",
        "include", "initial", "inout", "input", "inside", "instance", "int", "integer", "interconnect", "interface",
        "intersect", "join", "join_any", "join_none", "large", "let", "liblist", "library", "local", "localparam",
        "logic", "longint", "macromodule", "matches", "medium", "modport", "module", "nand", "negedge", "nettype",
        "new", "nexttime", "nmos", "nor", "noshowcancelled", "not", "notif0", "notif1", "null", "or", "output",
        "package", "packed", "parameter", "pmos", "posedge", "primitive", "priority", "program", "property",
        "protected", "pull0", "pull1", "pulldown", "pullup", "pulsestyle_ondetect", "pulsestyle_onevent", "pure",
        "rand", "randc", "randcase", "randsequence", "rcmos", "real", "realtime", "ref", "reg", "reject_on",
        "release", "repeat", "restrict", "return", "rnmos", "rpmos", "rtran", "rtranif0", "rtranif1", "s_always",
        "s_eventually", "s_nexttime", "s_until", "s_until_with", "scalared", "sequence", "shortint", "shortreal",
        "showcancelled", "signed", "small", "soft", "solve", "specify", "specparam", "static", "string", "strong",
        "strong0", "strong1", "struct", "super", "supply0", "supply1", "sync_accept_on", "sync_reject_on", "table",
        "tagged", "task", "this", "throughout", "time", "timeprecision", "timeunit", "tran", "tranif0", "tranif1",
        "tri", "tri0", "tri1", "triand", "trior", "trireg", "type", "typedef", "union", "unique", "unique0",
        "unsigned", "until", "until_with", "untyped", "use", "uwire", "var", "vectored", "virtual", "void", "wait",
        "wait_order", "wand", "weak", "weak0", "weak1", "while", "wildcard", "wire", "with", "within", "wor", "xnor",
        "xor"
    };
    return keywords.count(name) > 0;
}

bool is_port_name(const std::string& name)
{
    return port_name_fault(name).empty();
}

std::string port_name_fault(const std::string& name)
{
    if (!is_identifier(name))
        return "\"" + name + "\" is not a name of letters, digits and underscores starting with a letter";
    if (is_verilog_keyword(name))
        return "\"" + name + "\" is a Verilog keyword";
    return "";
}

// a key such as "diff/tap.2" is looked up whole before it is taken as a path
toml::node_view<const toml::node> Reader::at(const std::string& key) const
{
    if (const toml::node* whole = table_.get(key))
        return toml::node_view<const toml::node>(whole);
    return table_.at_path(key);
}

void Reader::fail(const std::string& key, const std::string& what) const
{
    std::string where = path_;
    if (auto node = at(key); node && node.node()->source().begin.line > 0)
        where += ":" + std::to_string(node.node()->source().begin.line);
    throw std::runtime_error(where + ": " + (context_.empty() ? "" : context_ + ": ") + key + " " + what);
}

bool Reader::has(const std::string& key) const
{
    return static_cast<bool>(at(key));
}

double Reader::number(const std::string& key) const
{
    auto node = at(key);
    if (!node)
        fail(key, "is missing");
    double value = 0;
    if (auto real = node.value_exact<double>())
        value = *real;
    else if (auto whole = node.value_exact<int64_t>())
        value = static_cast<double>(*whole);
    else
        fail(key, "is not a number");
    if (!std::isfinite(value))
        fail(key, "is not a finite number");
    return value;
}

Coord Reader::length(const std::string& key) const
{
    return length(key, -kLengthLimit, kLengthLimit);
}

Coord Reader::length(const std::string& key, Coord least, Coord most) const
{
    const double um = number(key);
    if (std::fabs(um) > kLengthLimit * kUmPerDbu)
        fail(key, "= " + std::to_string(um) + " um is outside " + format_um(least) + " to " + format_um(most) + " um");
    Coord value = 0;
    try {
        value = to_dbu(um, "");
    } catch (const std::exception&) {
        fail(key, "= " + std::to_string(um) + " um is off the 5 nm grid");
    }
    if (value < least || value > most)
        fail(key, "= " + format_um(value) + " um is outside " + format_um(least) + " to " + format_um(most) + " um");
    return value;
}

long Reader::count(const std::string& key, long least, long most, const std::string& why) const
{
    auto node = at(key);
    if (!node)
        fail(key, "is missing");
    auto value = node.value_exact<int64_t>();
    if (!value)
        fail(key, "is not a whole number");
    if (*value < least || *value > most)
        fail(key, "= " + std::to_string(*value) + " is outside " + std::to_string(least) + " to " +
                      std::to_string(most) + (why.empty() ? "" : ", " + why));
    return static_cast<long>(*value);
}

std::string Reader::text(const std::string& key) const
{
    auto node = at(key);
    if (!node)
        fail(key, "is missing");
    auto value = node.value_exact<std::string>();
    if (!value)
        fail(key, "is not a string");
    return *value;
}

std::string Reader::name(const std::string& key) const
{
    std::string value = text(key);
    if (!is_identifier(value))
        fail(key, "\"" + value + "\" is not a name of letters, digits and underscores starting with a letter");
    return value;
}

std::string Reader::port_name(const std::string& key) const
{
    const std::string value = name(key);
    if (is_verilog_keyword(value))
        fail(key, "\"" + value + "\" is a Verilog keyword");
    return value;
}

void Reader::refuse_unknown(std::initializer_list<const char*> known) const
{
    std::vector<std::string> names(known.begin(), known.end());
    for (const auto& [key, node] : table_)
        if (std::find(names.begin(), names.end(), std::string(key.str())) == names.end())
            fail(std::string(key.str()), "is not a known key");
}

void Reader::refuse_unknown(const std::string& table, std::initializer_list<const char*> known) const
{
    const toml::table* inner = table_[table].as_table();
    if (!inner)
        fail(table, has(table) ? "is not a table" : "is missing");
    std::vector<std::string> names(known.begin(), known.end());
    for (const auto& [key, node] : *inner)
        if (std::find(names.begin(), names.end(), std::string(key.str())) == names.end())
            fail(table + "." + std::string(key.str()), "is not a known key");
}

}  // namespace agave
