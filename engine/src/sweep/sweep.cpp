#include "agave/sweep.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace agave {

namespace {

const std::vector<std::string> kFields = {"network", "ratio", "rise_ps", "fall_ps", "tplh_ps", "tphl_ps", "power_uw"};

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string general(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string ratio_text(double ratio)
{
    return fixed(ratio, 2);
}

double ratio_at(long index)
{
    return kFirstRatio + kRatioStep * static_cast<double>(index);
}

[[noreturn]] void refuse(const std::string& path, long line, const std::string& reason)
{
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + reason);
}

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// the word "error" in any case, as ngspice writes it before each of its errors
bool is_error_line(const std::string& text)
{
    std::string lower = text;
    std::transform(lower.begin(), lower.end(), lower.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    for (auto at = lower.find("error"); at != std::string::npos; at = lower.find("error", at + 1)) {
        const bool starts = at == 0 || !std::isalpha(static_cast<unsigned char>(lower[at - 1]));
        const bool ends = at + 5 == lower.size() || !std::isalpha(static_cast<unsigned char>(lower[at + 5]));
        if (starts && ends)
            return true;
    }
    return false;
}

// a number as ngspice prints it, finite and above zero
bool positive_number(const std::string& text, double& value)
{
    if (text.empty() || text.find_first_not_of("0123456789.eE+-") != std::string::npos)
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value) && value > 0;
}

SweepPoint parse_point(const std::string& text, const std::string& path, long line, std::string& network)
{
    std::map<std::string, std::string> fields;
    std::istringstream words(text);
    std::string word;
    words >> word;
    while (words >> word) {
        const auto equals = word.find('=');
        if (equals == std::string::npos)
            refuse(path, line, "\"" + word + "\" is not a field of the form name=value");
        const std::string key = word.substr(0, equals);
        if (std::find(kFields.begin(), kFields.end(), key) == kFields.end())
            refuse(path, line, "\"" + key + "\" is not a field of a sweep point");
        if (!fields.emplace(key, word.substr(equals + 1)).second)
            refuse(path, line, key + " is given twice");
    }
    for (const std::string& key : kFields)
        if (!fields.count(key))
            refuse(path, line, "the point has no " + key);

    network = fields["network"];
    if (std::find(kSweepNetworks.begin(), kSweepNetworks.end(), network) == kSweepNetworks.end())
        refuse(path, line, "network \"" + network + "\" is not a network of the sweep");

    SweepPoint point;
    const std::vector<std::pair<const char*, double*>> numbers = {
        {"ratio", &point.ratio},     {"rise_ps", &point.rise_ps}, {"fall_ps", &point.fall_ps},
        {"tplh_ps", &point.tplh_ps}, {"tphl_ps", &point.tphl_ps}, {"power_uw", &point.power_uw}};
    for (const auto& [key, value] : numbers)
        if (!positive_number(fields[key], *value))
            refuse(path, line, std::string(key) + " = \"" + fields[key] + "\" is not a finite number above zero");
    return point;
}

// each network's points must run along the grid from its first ratio, one each
void place_point(SweepNetwork& network, const SweepPoint& point, const std::string& path, long line)
{
    const double steps = (point.ratio - kFirstRatio) / kRatioStep;
    const long index = std::lround(steps);
    if (std::fabs(steps - static_cast<double>(index)) > 1e-6 || index < 0 || index >= kRatioCount)
        refuse(path, line, "ratio " + general(point.ratio) + " is off the grid of " + ratio_text(kFirstRatio) +
                               " to " + ratio_text(ratio_at(kRatioCount - 1)) + " in steps of " +
                               ratio_text(kRatioStep));

    const long next = static_cast<long>(network.points.size());
    const std::string here = "ratio " + ratio_text(ratio_at(index)) + " of network " + network.name;
    if (index == next - 1)
        refuse(path, line, here + " is given twice");
    if (index < next)
        refuse(path, line, here + " is out of order after ratio " + ratio_text(ratio_at(next - 1)));
    if (index > next)
        refuse(path, line,
               "ratio " + ratio_text(ratio_at(next)) + " of network " + network.name + " is missing before ratio " +
                   ratio_text(ratio_at(index)));
    network.points.push_back(point);
}

}  // namespace

std::vector<SweepNetwork> parse_sweep(std::istream& in, const std::string& path)
{
    std::vector<SweepNetwork> networks;
    for (const std::string& name : kSweepNetworks)
        networks.push_back({name, {}});

    std::string text;
    long line = 0;
    while (std::getline(in, text)) {
        ++line;
        if (is_error_line(text))
            refuse(path, line, "ngspice reports an error: " + trimmed(text));
        std::istringstream words(text);
        std::string first;
        words >> first;
        if (first != "point")
            continue;

        std::string name;
        const SweepPoint point = parse_point(text, path, line, name);
        for (SweepNetwork& network : networks)
            if (network.name == name)
                place_point(network, point, path, line);
    }
    if (in.bad())
        refuse(path, line, "cannot be read past this line");

    const long end = std::max(line, 1L);
    for (const SweepNetwork& network : networks) {
        const long count = static_cast<long>(network.points.size());
        if (count == 0)
            refuse(path, end, "the file ends without a point of network " + network.name);
        if (count < kRatioCount)
            refuse(path, end,
                   "the file ends after ratio " + ratio_text(ratio_at(count - 1)) + " of network " + network.name +
                       ", and ratios " + ratio_text(ratio_at(count)) + " to " +
                       ratio_text(ratio_at(kRatioCount - 1)) + " are missing");
    }
    return networks;
}

std::vector<SweepNetwork> read_sweep(const std::string& path)
{
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        throw std::runtime_error(path + ": cannot be read, as it is not a file");
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot be read");
    return parse_sweep(file, path);
}

double crossing(const std::vector<double>& ratios, const std::vector<double>& first,
                const std::vector<double>& second)
{
    const size_t n = ratios.size();
    if (n < 2 || first.size() != n || second.size() != n)
        throw std::invalid_argument("a crossing needs two or more points of each curve");

    // The sign of first - second is the same when the curves are swapped, so
    // mirrored data give the very same ratio.
    std::vector<double> difference(n);
    for (size_t i = 0; i < n; ++i)
        difference[i] = first[i] - second[i];

    std::vector<double> places;
    for (size_t i = 0; i < n; ++i)
        if (difference[i] == 0)
            places.push_back(ratios[i]);
    for (size_t i = 0; i + 1 < n; ++i) {
        const double a = difference[i];
        const double b = difference[i + 1];
        if ((a > 0 && b < 0) || (a < 0 && b > 0))
            places.push_back(ratios[i] + (ratios[i + 1] - ratios[i]) * a / (a - b));
    }
    std::sort(places.begin(), places.end());

    if (places.empty())
        throw std::runtime_error("do not cross between " + ratio_text(ratios.front()) + " and " +
                                 ratio_text(ratios.back()));
    if (places.size() > 1) {
        std::string list;
        for (double place : places)
            list += (list.empty() ? "" : ", ") + ratio_text(place);
        throw std::runtime_error("cross " + std::to_string(places.size()) + " times, at " + list);
    }
    return places.front();
}

double power_plateau(const std::vector<double>& ratios, const std::vector<double>& power)
{
    const size_t n = ratios.size();
    if (n < 2 || power.size() != n)
        throw std::invalid_argument("a power plateau needs two or more points");

    auto falling = [&](size_t step) { return power[step] - power[step + 1] >= kPowerFallLimit * power[step]; };
    if (falling(n - 2))
        throw std::runtime_error("still falls by " + fixed(100 * (power[n - 2] - power[n - 1]) / power[n - 2], 2) +
                                 "% on the last step, from " + ratio_text(ratios[n - 2]) + " to " +
                                 ratio_text(ratios[n - 1]));
    size_t first = n - 2;
    while (first > 0 && !falling(first - 1))
        --first;
    return ratios[first];
}

SweepRatios sweep_ratios(const SweepNetwork& network, const std::string& path)
{
    std::vector<double> ratio;
    std::vector<double> rise;
    std::vector<double> fall;
    std::vector<double> tplh;
    std::vector<double> tphl;
    std::vector<double> power;
    for (const SweepPoint& p : network.points) {
        ratio.push_back(p.ratio);
        rise.push_back(p.rise_ps);
        fall.push_back(p.fall_ps);
        tplh.push_back(p.tplh_ps);
        tphl.push_back(p.tphl_ps);
        power.push_back(p.power_uw);
    }

    const std::string where = path + ": network " + network.name + ": ";
    SweepRatios found;
    try {
        found.transitions = crossing(ratio, rise, fall);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + "rise and fall times " + error.what());
    }
    try {
        found.delays = crossing(ratio, tplh, tphl);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + "tpLH and tpHL " + error.what());
    }
    try {
        found.power = power_plateau(ratio, power);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + "power " + error.what());
    }
    return found;
}

namespace {

// An rst simple table, indented under a table directive, with every column
// but the first set to the right.
void write_table(std::ostream& out, const std::vector<std::string>& headers,
                 const std::vector<std::vector<std::string>>& rows)
{
    std::vector<size_t> widths;
    for (const std::string& h : headers)
        widths.push_back(h.size());
    for (const auto& row : rows)
        for (size_t c = 0; c < row.size(); ++c)
            widths[c] = std::max(widths[c], row[c].size());

    auto rule = [&]() {
        out << "  ";
        for (size_t c = 0; c < widths.size(); ++c)
            out << " " << std::string(widths[c], '=') << (c + 1 < widths.size() ? " " : "\n");
    };
    auto cells = [&](const std::vector<std::string>& row) {
        std::string text = "  ";
        for (size_t c = 0; c < row.size(); ++c) {
            const std::string pad(widths[c] - row[c].size(), ' ');
            text += " " + (c == 0 ? row[c] + pad : pad + row[c]) + " ";
        }
        out << text.substr(0, text.find_last_not_of(' ') + 1) << "\n";
    };

    rule();
    cells(headers);
    rule();
    for (const auto& row : rows)
        cells(row);
    rule();
}

}  // namespace

std::string sweep_results_rst(const std::vector<SweepNetwork>& networks, const std::vector<SweepRatios>& ratios)
{
    std::ostringstream out;
    out << ".. written by agave sweep from the ngspice output of make study-pn\n\n";

    out << ".. table:: Figures of each network at each Wp/Wn\n\n";
    std::vector<std::vector<std::string>> rows;
    for (const SweepNetwork& network : networks)
        for (const SweepPoint& p : network.points)
            rows.push_back({network.name, ratio_text(p.ratio), fixed(p.rise_ps, 1), fixed(p.fall_ps, 1),
                            fixed(p.tplh_ps, 1), fixed(p.tphl_ps, 1), fixed(p.power_uw, 3)});
    write_table(out, {"network", "Wp/Wn", "rise (ps)", "fall (ps)", "tpLH (ps)", "tpHL (ps)", "power (uW)"}, rows);

    out << "\n.. table:: Wp/Wn where each pair balances and where power stops falling\n\n";
    rows.clear();
    for (size_t k = 0; k < networks.size(); ++k)
        rows.push_back({networks[k].name, ratio_text(ratios[k].transitions), ratio_text(ratios[k].delays),
                        ratio_text(ratios[k].power)});
    write_table(out, {"network", "rise = fall", "tpLH = tpHL", "power stops falling"}, rows);
    return out.str();
}

namespace {

constexpr double kPanelWidth = 460;
constexpr double kPanelHeight = 330;
constexpr double kLegendHeight = 60;
constexpr double kLeft = 72;
constexpr double kRight = 24;
constexpr double kTop = 34;
constexpr double kBottom = 48;

struct Series {
    std::string label;
    std::string colour;
    std::string dashes;
    double SweepPoint::*value;
};

const std::vector<Series> kTimeSeries = {
    {"rise, 20 to 80%", "#1f5fa8", "", &SweepPoint::rise_ps},
    {"fall, 80 to 20%", "#c03528", "", &SweepPoint::fall_ps},
    {"tpLH, 50 to 50%", "#1f5fa8", "7 4", &SweepPoint::tplh_ps},
    {"tpHL, 50 to 50%", "#c03528", "7 4", &SweepPoint::tphl_ps},
};

const Series kPowerSeries = {"power of the network", "#2a7a2a", "", &SweepPoint::power_uw};

std::string xy(double value)
{
    return fixed(value, 1);
}

// a round step of 1, 2 or 5 times a power of ten giving about five ticks
double tick_step(double span)
{
    const double rough = span / 5;
    const double decade = std::pow(10.0, std::floor(std::log10(rough)));
    for (double m : {1.0, 2.0, 5.0})
        if (m * decade >= rough)
            return m * decade;
    return 10 * decade;
}

struct Axis {
    double low = 0;
    double high = 1;
    double step = 1;
};

Axis value_axis(double least, double most, bool from_zero)
{
    if (from_zero)
        least = 0;
    if (most <= least)
        most = least + 1;
    Axis a;
    a.step = tick_step(most - least);
    a.low = std::floor(least / a.step) * a.step;
    a.high = std::ceil(most / a.step) * a.step;
    return a;
}

std::string tick_text(double value, double step)
{
    const int digits = step >= 1 ? 0 : static_cast<int>(std::ceil(-std::log10(step) - 1e-9));
    return fixed(value, digits);
}

class Panel {
public:
    Panel(std::ostream& out, double x, double y, Axis values) : out_(out), values_(values)
    {
        left_ = x + kLeft;
        right_ = x + kPanelWidth - kRight;
        top_ = y + kTop;
        bottom_ = y + kPanelHeight - kBottom;
    }

    double to_x(double ratio) const
    {
        const double first = kFirstRatio;
        const double last = ratio_at(kRatioCount - 1);
        return left_ + (ratio - first) / (last - first) * (right_ - left_);
    }

    double to_y(double value) const
    {
        return bottom_ - (value - values_.low) / (values_.high - values_.low) * (bottom_ - top_);
    }

    void frame(const std::string& title, const std::string& unit) const
    {
        out_ << "<text x=\"" << xy(left_) << "\" y=\"" << xy(top_ - 12) << "\" font-weight=\"bold\">" << title
             << "</text>\n";
        out_ << "<rect x=\"" << xy(left_) << "\" y=\"" << xy(top_) << "\" width=\"" << xy(right_ - left_)
             << "\" height=\"" << xy(bottom_ - top_) << "\" fill=\"none\" stroke=\"#000\"/>\n";

        // Wp/Wn ticks every half step of the grid's unit
        for (double r = kFirstRatio; r <= ratio_at(kRatioCount - 1) + 1e-9; r += 0.5) {
            const std::string x = xy(to_x(r));
            out_ << "<line x1=\"" << x << "\" y1=\"" << xy(bottom_) << "\" x2=\"" << x << "\" y2=\""
                 << xy(bottom_ + 5) << "\" stroke=\"#000\"/>\n";
            out_ << "<text x=\"" << x << "\" y=\"" << xy(bottom_ + 18) << "\" text-anchor=\"middle\">" << fixed(r, 1)
                 << "</text>\n";
        }
        out_ << "<text x=\"" << xy((left_ + right_) / 2) << "\" y=\"" << xy(bottom_ + 36)
             << "\" text-anchor=\"middle\">Wp/Wn</text>\n";

        const long count = std::lround((values_.high - values_.low) / values_.step);
        for (long k = 0; k <= count; ++k) {
            const double v = values_.low + values_.step * static_cast<double>(k);
            const std::string y = xy(to_y(v));
            out_ << "<line x1=\"" << xy(left_ - 5) << "\" y1=\"" << y << "\" x2=\"" << xy(left_) << "\" y2=\"" << y
                 << "\" stroke=\"#000\"/>\n";
            if (k > 0 && k < count)
                out_ << "<line x1=\"" << xy(left_) << "\" y1=\"" << y << "\" x2=\"" << xy(right_) << "\" y2=\"" << y
                     << "\" stroke=\"#ddd\"/>\n";
            out_ << "<text x=\"" << xy(left_ - 8) << "\" y=\"" << xy(to_y(v) + 4) << "\" text-anchor=\"end\">"
                 << tick_text(v, values_.step) << "</text>\n";
        }
        const double middle = (top_ + bottom_) / 2;
        const std::string x = xy(left_ - 52);
        out_ << "<text x=\"" << x << "\" y=\"" << xy(middle) << "\" text-anchor=\"middle\" transform=\"rotate(-90 " << x
             << " " << xy(middle) << ")\">" << unit << "</text>\n";
    }

    void curve(const SweepNetwork& network, const Series& s) const
    {
        out_ << "<polyline fill=\"none\" stroke=\"" << s.colour << "\" stroke-width=\"1.5\"";
        if (!s.dashes.empty())
            out_ << " stroke-dasharray=\"" << s.dashes << "\"";
        out_ << " points=\"";
        for (size_t k = 0; k < network.points.size(); ++k) {
            const SweepPoint& p = network.points[k];
            out_ << (k ? " " : "") << xy(to_x(p.ratio)) << "," << xy(to_y(p.*s.value));
        }
        out_ << "\"/>\n";
        for (const SweepPoint& p : network.points)
            out_ << "<circle cx=\"" << xy(to_x(p.ratio)) << "\" cy=\"" << xy(to_y(p.*s.value))
                 << "\" r=\"2\" fill=\"" << s.colour << "\"/>\n";
    }

    // a dotted upright line at a found ratio, labelled at the given row
    void marker(double ratio, const std::string& label, int row) const
    {
        const std::string x = xy(to_x(ratio));
        out_ << "<line x1=\"" << x << "\" y1=\"" << xy(top_) << "\" x2=\"" << x << "\" y2=\"" << xy(bottom_)
             << "\" stroke=\"#555\" stroke-dasharray=\"2 3\"/>\n";
        out_ << "<text x=\"" << xy(to_x(ratio) + 4) << "\" y=\"" << xy(top_ + 14 + 14 * row)
             << "\" font-size=\"11\" fill=\"#333\">" << label << " " << ratio_text(ratio) << "</text>\n";
    }

private:
    std::ostream& out_;
    Axis values_;
    double left_ = 0;
    double right_ = 0;
    double top_ = 0;
    double bottom_ = 0;
};

void legend(std::ostream& out, const std::vector<Series>& series)
{
    double x = kLeft;
    for (const Series& s : series) {
        out << "<line x1=\"" << xy(x) << "\" y1=\"26\" x2=\"" << xy(x + 28) << "\" y2=\"26\" stroke=\"" << s.colour
            << "\" stroke-width=\"1.5\"";
        if (!s.dashes.empty())
            out << " stroke-dasharray=\"" << s.dashes << "\"";
        out << "/>\n";
        out << "<text x=\"" << xy(x + 34) << "\" y=\"30\">" << s.label << "</text>\n";
        x += 34 + 6.6 * static_cast<double>(s.label.size()) + 20;
    }
}

}  // namespace

std::string sweep_plot_svg(const std::vector<SweepNetwork>& networks, const std::vector<SweepRatios>& ratios)
{
    std::ostringstream out;
    const double width = kPanelWidth * static_cast<double>(networks.size());
    const double height = kLegendHeight + 2 * kPanelHeight;
    out << "<!-- written by agave sweep from the ngspice output of make study-pn -->\n";
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << xy(width) << "\" height=\"" << xy(height)
        << "\" viewBox=\"0 0 " << xy(width) << " " << xy(height)
        << "\" font-family=\"sans-serif\" font-size=\"12\">\n";
    out << "<rect width=\"100%\" height=\"100%\" fill=\"#fff\"/>\n";

    std::vector<Series> all = kTimeSeries;
    all.push_back(kPowerSeries);
    legend(out, all);

    for (size_t k = 0; k < networks.size(); ++k) {
        const SweepNetwork& network = networks[k];
        const double x = kPanelWidth * static_cast<double>(k);

        double most = 0;
        double least_power = network.points.front().power_uw;
        double most_power = least_power;
        for (const SweepPoint& p : network.points) {
            for (const Series& s : kTimeSeries)
                most = std::max(most, p.*s.value);
            least_power = std::min(least_power, p.power_uw);
            most_power = std::max(most_power, p.power_uw);
        }

        const Panel times(out, x, kLegendHeight, value_axis(0, most, true));
        times.frame(network.name + ": transition times and delays at the driver output", "time (ps)");
        for (const Series& s : kTimeSeries)
            times.curve(network, s);
        times.marker(ratios[k].transitions, "rise = fall", 0);
        times.marker(ratios[k].delays, "tpLH = tpHL", 1);

        const Panel power(out, x, kLegendHeight + kPanelHeight, value_axis(least_power, most_power, false));
        power.frame(network.name + ": power of the network", "power (uW)");
        power.curve(network, kPowerSeries);
        power.marker(ratios[k].power, "stops falling", 0);
    }
    out << "</svg>\n";
    return out.str();
}

}  // namespace agave
